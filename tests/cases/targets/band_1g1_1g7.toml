# 1.1 GHz to 1.7 GHz amplifier on 10 mA that the hand model leaves short of its gain floor, on the default corners

[band]
f_low_ghz = 1.1
f_high_ghz = 1.7

[ports]
rs_ohm = 50.0
rl_ohm = 50.0

[supply]
vcc_v = 2.5

[every_corner]
s21_min_db = 18.0
s11_max_db = -10.0
s22_max_db = -10.0
nf_max_db = 3.0
idd_max_ma = 10.0
vce_max_v = 1.5
