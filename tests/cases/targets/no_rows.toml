# no limit to size for

[band]
f_low_ghz = 0.5
f_high_ghz = 5.0

[ports]
rs_ohm = 50.0
rl_ohm = 50.0

[supply]
vcc_v = 2.5

[p1db]
f_ghz = 2.0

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
]
samples = 40
