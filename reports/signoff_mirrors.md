# Sign-off run of the amplifier with the sg13_lv mirrors

The run is `signoff run signoff/lna.toml -j 8` on the sizes, views and layout of commit a0a4a96
(sizes from `make run`), built in the working tree. It took 87 s on eight cores and 636 s of user
time. The verdict was `SIGNOFF OPEN lna (not signed off): 4 passed; open: spec; not applicable: lef,
rebuilt, goals, faults`. Lock, DRC, LVS and extraction of lna passed, and the cell is 162,431 um2.
What is open under spec is the bandgap's rows, which wait for bgr. The tables below were written by
`python -m atrel.report` and `python -m atrel.report margins` from that run's
`build/signoff/lna/spec/values.csv`.

Every binding row of lna was met on the extracted netlist (`parasitics = "rc"`) at all 15 corners of
the specification and over the 40 mismatch samples at tt, and so were the project's own rows for the
base-collector voltage, the current of Q3 and the saturation margin of the mirror outputs.

## Specification rows at the corners

| row | tt | hbt_wcs | hbt_bcs | res_wcs | res_bcs | cap_wcs | cap_bcs | mos_ss | mos_ff | mos_sf | mos_fs | all_slow | all_fast | passives_slow | passives_fast |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| s21 | 17.08 | 16.34 | 17.79 | 16.92 | 17.20 | 17.08 | 17.08 | 16.87 | 17.27 | 16.98 | 17.17 | 15.99 | 18.12 | 17.82 | 16.26 |
| s11 | -13.66 | -13.34 | -13.98 | -12.77 | -14.58 | -13.98 | -13.24 | -13.40 | -13.90 | -13.53 | -13.78 | -12.31 | -14.46 | -13.66 | -13.58 |
| s22 | -11.80 | -11.90 | -11.70 | -10.76 | -13.02 | -11.79 | -11.81 | -11.82 | -11.78 | -11.81 | -11.79 | -10.85 | -12.95 | -10.64 | -12.94 |
| nf | 3.36 | 3.61 | 3.14 | 3.39 | 3.34 | 3.36 | 3.36 | 3.40 | 3.31 | 3.38 | 3.34 | 3.68 | 3.07 | 3.13 | 3.64 |
| ip1db | -19.46 | -19.30 | -19.68 | -19.87 | -19.00 | -19.45 | -19.47 | -19.69 | -19.26 | -19.57 | -19.36 | -19.92 | -19.04 | -19.87 | -19.06 |
| idd | 13.18 | 13.06 | 13.29 | 12.16 | 14.39 | 13.18 | 13.18 | 12.76 | 13.59 | 12.97 | 13.38 | 11.67 | 14.96 | 12.65 | 13.81 |
| vce | 1.37 | 1.39 | 1.36 | 1.37 | 1.38 | 1.37 | 1.37 | 1.37 | 1.38 | 1.37 | 1.38 | 1.39 | 1.37 | 1.36 | 1.40 |

S21 is the least and S11, S22 and NF the greatest over 0.5 GHz to 5 GHz. The input P1dB is at
2 GHz, the supply current includes the bias, and Vce is the greatest over every HBT.

## Own rows at the corners

| row | tt | hbt_wcs | hbt_bcs | res_wcs | res_bcs | cap_wcs | cap_bcs | mos_ss | mos_ff | mos_sf | mos_fs | all_slow | all_fast | passives_slow | passives_fast |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vbc_max | 0.005 | -0.017 | 0.022 | 0.006 | 0.003 | 0.005 | 0.005 | -0.022 | 0.031 | -0.009 | 0.018 | -0.042 | 0.048 | 0.051 | -0.045 |
| q3_current | 0.292 | 0.315 | 0.272 | 0.278 | 0.307 | 0.292 | 0.292 | 0.295 | 0.287 | 0.293 | 0.289 | 0.301 | 0.278 | 0.254 | 0.335 |
| sink_margin | 0.157 | 0.136 | 0.175 | 0.171 | 0.140 | 0.157 | 0.157 | 0.178 | 0.137 | 0.167 | 0.147 | 0.172 | 0.139 | 0.169 | 0.140 |
| lna_lv_mos_voltage | 0.810 | 0.794 | 0.822 | 0.815 | 0.803 | 0.810 | 0.810 | 0.819 | 0.800 | 0.815 | 0.805 | 0.809 | 0.807 | 0.817 | 0.798 |

vbc_max is the greatest base-collector voltage of Q1, Q1b, Q2 and Q4 (V), q3_current the current of
the diode Q3 (mA), sink_margin the least Vds - Vdsat of Ms1, Ms4 and Mf4 (V), and lna_lv_mos_voltage
the greatest voltage across two terminals of any sg13_lv device (V).

## Margins

The worst value of every binding row over the corners and the 40 samples, with its margin to the
limit and the margin that was aimed for.

| row | worst | where | limit | margin | aimed for |
|---|---|---|---|---|---|
| s21 | 15.99 dB | all_slow | >= 15 | +0.991 | 1 (short) |
| s11 | -12.31 dB | all_slow | <= -10 | +2.31 | 1.5 |
| s22 | -10.64 dB | passives_slow | <= -10 | +0.64 | 1.5 (short) |
| nf | 3.684 dB | all_slow | <= 4 | +0.316 | 0.5 (short) |
| ip1db | -19.92 dBm | all_slow | >= -20 | +0.0787 | 0.5 (short) |
| idd | 14.96 mA | all_fast | <= 16 | +1.04 | 1 |
| vce | 1.396 V | passives_fast | <= 1.5 | +0.104 | 0.05 |
| s21_mismatch | 16.79 dB | tt sample 40 | >= 15 | +1.79 | 1 |
| nf_mismatch | 3.466 dB | tt sample 22 | <= 4 | +0.534 | 0.5 |
| vce_mismatch | 1.383 V | tt sample 22 | <= 1.5 | +0.117 | 0.05 |
| idd_mismatch | 13.44 mA | tt sample 32 | <= 16 | +2.56 | 1 |
| lna_lv_mos_voltage | 0.822 V | hbt_bcs | <= 1.32 | +0.498 | 0.05 |
| vbc_max | 0.05113 V | passives_slow | <= 0.4 | +0.349 | 0.05 |
| q3_current | 0.254 mA | passives_slow | >= 0.2 | +0.054 | 0.02 |
| sink_margin | 0.136 V | hbt_wcs | >= 0.05 | +0.086 | 0.01 |
| vbc_max_mismatch | 0.03486 V | tt sample 32 | <= 0.4 | +0.365 | 0.05 |
| q3_current_mismatch | 0.2516 mA | tt sample 19 | >= 0.2 | +0.0516 | 0.02 |
| sink_margin_mismatch | 0.142 V | tt sample 40 | >= 0.05 | +0.092 | 0.01 |

Four aims are not reached. Input P1dB has 0.08 dB at all_slow, where the refinement on the schematic
saw 0.17 dB. S22 has 0.64 dB at passives_slow against 1.54 dB on the schematic, and the cause of that
loss in the extraction has not been traced yet. NF has 0.32 dB at all_slow, and S21 0.99 dB at
all_slow. The refinement's own final check on the schematic, in `design/lna/figures.toml`, stopped
where input P1dB at all_slow, NF at passives_fast and the current of Q3 hot at low supply limit each
other at 13.65 mA at tt, and the extraction takes 0.1 dB to 0.9 dB more from the first three.

## Stretch rows

The stretch rows that missed are listed with their figures in `signoff/pending`. The area is
162,431 um2 against 167,000 um2, stability (mu) is at least 1.92, and Vce at -40 C reaches 1.497 V
at passives_fast against 1.5 V.
