# the default target with a gain window the amplifier cannot reach

[band]
f_low_ghz = 0.5
f_high_ghz = 5.0

# window at the typical corner, floor at hbt_wcs
[gain]
s21_min_db = 30.0
s21_max_db = 32.0
s21_slow_min_db = 15.0

[ports]
rs_ohm = 50.0
rl_ohm = 50.0

# supply current at the typical corner, bias included
[supply]
vcc_v = 2.5
idd_max_ma = 13.9

[limits]
vce_max_v = 1.40
op1db_min_dbm = -3.0
nf_max_db = 4.0
