# 2.4 GHz to 2.5 GHz amplifier with the default's ports, supply and limits, on the default corners

[band]
f_low_ghz = 2.4
f_high_ghz = 2.5

[ports]
rs_ohm = 50.0
rl_ohm = 50.0

[supply]
vcc_v = 2.5

[p1db]
f_ghz = 2.45

[typical]
s21_min_db = 17.0
s21_max_db = 19.0
idd_max_ma = 13.9
vce_max_v = 1.40
op1db_min_dbm = -3.0

[every_corner]
s21_min_db = 15.0
s11_max_db = -10.0
s22_max_db = -10.0
nf_max_db = 4.0
ip1db_min_dbm = -20.0
idd_max_ma = 16.0
vce_max_v = 1.5
