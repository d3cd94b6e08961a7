# First whole sign-off run

The run is `.ci/run` at commit 3ff5e72 in a fresh clone with an empty HOME, which ran
`signoff run signoff/lna.toml` on the layout and netlists it had just built. The verdict was
`SIGNOFF OPEN lna (not signed off): 3 passed; open: spec; not applicable: lock, lef, rebuilt,
goals, faults`, and `.ci/run` passed. The lock check was not applicable because the clone had no
shared lock folder beside it.

DRC, LVS and extraction of lna passed. The cell is 135,819 um2. Every binding row of lna was met on
the extracted netlist (`parasitics = "rc"`) at all 13 corners of the specification and over the 40
mismatch samples. The table below was written by `python -m atrel.report
build/signoff/lna/spec/values.csv` from that run.

| row | tt | hbt_wcs | hbt_bcs | res_wcs | res_bcs | cap_wcs | cap_bcs | mos_ss | mos_ff | mos_sf | mos_fs | all_slow | all_fast |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| s21 | 16.85 | 15.60 | 18.26 | 16.86 | 16.79 | 16.85 | 16.85 | 16.85 | 16.85 | 16.85 | 16.85 | 15.58 | 17.94 |
| s11 | -11.50 | -10.98 | -12.03 | -10.89 | -12.12 | -11.87 | -11.07 | -11.50 | -11.50 | -11.50 | -11.50 | -10.58 | -11.94 |
| s22 | -13.82 | -14.81 | -12.00 | -12.22 | -15.81 | -13.82 | -13.81 | -13.82 | -13.82 | -13.82 | -13.82 | -13.27 | -14.07 |
| nf | 3.15 | 3.44 | 2.91 | 3.14 | 3.17 | 3.11 | 3.20 | 3.15 | 3.15 | 3.15 | 3.15 | 3.46 | 2.99 |
| ip1db | -19.17 | -19.28 | -19.94 | -19.65 | -18.66 | -19.16 | -19.18 | -19.17 | -19.17 | -19.17 | -19.17 | -19.61 | -19.22 |
| idd | 13.31 | 12.56 | 14.01 | 12.44 | 14.32 | 13.31 | 13.31 | 13.31 | 13.31 | 13.31 | 13.31 | 11.73 | 15.08 |
| vce | 1.39 | 1.41 | 1.38 | 1.39 | 1.40 | 1.39 | 1.39 | 1.39 | 1.39 | 1.39 | 1.39 | 1.41 | 1.38 |

S21 is the least and S11, S22 and NF the greatest over 0.5 GHz to 5 GHz. The input P1dB is at 2 GHz,
the supply current includes the bias, and Vce is the greatest over every HBT.

| mismatch row, 40 samples at tt | worst | limit |
|---|---|---|
| s21_mismatch (dB) | 16.12 | at least 15 |
| nf_mismatch (dB) | 3.26 | at most 4 |
| vce_mismatch (V) | 1.399 | at most 1.5 |
| idd_mismatch (mA) | 14.32 | at most 16 |

The thinnest margins are input P1dB at hbt_bcs (0.06 dB), S11 at all_slow (0.58 dB), S21 at
all_slow (0.58 dB) and the supply current at all_fast (0.92 mA). The rows of the bandgap and the
thin-oxide rows are open because bgr is not built, and the stretch rows that missed are listed in
`signoff/pending` with their figures. The wires of the npn13G2 devices carry no resistance in this
extraction, which the 'tool:' row of the pending list records.

A second sizing with Rs4 drawn 40 um wide instead of 20 um (commit 4bde48d) moved the search to a
point with 0.26 dB more gain at hbt_bcs, where the extracted input P1dB fell to -20.28 dBm. It was
reverted (commit 1419112), and `.ci/run` at 1419112 in a fresh clone gave the same table as above
and `SIGNOFF OPEN`.
