# 2 GHz to 3 GHz amplifier on 12 mA whose refinement once stopped short of input P1dB at all_slow

[band]
f_low_ghz = 2.0
f_high_ghz = 3.0

[ports]
rs_ohm = 50.0
rl_ohm = 50.0

[supply]
vcc_v = 2.5

[p1db]
f_ghz = 2.5

# every corner of the check and every mismatch sample; S11, S22 and NF greatest over the band
[every_corner]
s21_min_db = 16.0
s11_max_db = -10.0
s22_max_db = -10.0
nf_max_db = 3.5
ip1db_min_dbm = -20.0
idd_max_ma = 12.0
vce_max_v = 1.5

[corners]
refine = ["tt", "hbt_wcs", "hbt_bcs", "res_bcs", "passives_slow", "passives_fast", "all_slow", "all_fast"]
p1db = ["hbt_bcs", "passives_slow", "all_slow", "all_fast"]
check = ["tt", "hbt_wcs", "hbt_bcs", "res_wcs", "res_bcs", "cap_wcs", "cap_bcs", "mos_ss", "mos_ff", "mos_sf",
         "mos_fs", "all_slow", "all_fast", "passives_slow", "passives_fast"]
ends = [
    { corner = "all_slow", temp_c = -40.0, vcc_v = 2.5 },
    { corner = "all_fast", temp_c = 125.0, vcc_v = 2.375 },
    { corner = "tt", temp_c = 27.0, vcc_v = 2.375 },
    { corner = "tt", temp_c = 27.0, vcc_v = 2.625 },
    { corner = "all_slow", temp_c = -40.0, vcc_v = 2.375 },
    { corner = "mos_ff", temp_c = -40.0, vcc_v = 2.375 },
    { corner = "passives_slow", temp_c = 125.0, vcc_v = 2.625 },
]
samples = 40
