# Sign-off of the sizes sized on the target's rows

`make run` at commit 57958d5 sized the default target with its typical and every-corner rows in the
refinement (the typical output P1dB and Vce rows are now run in ngspice rather than in the hand model
alone). The sizes changed, so the block was laid out and signed off again:

```
klayout -zz -r atrel/layout/lna.py -rd sizes=design/lna/sizes.toml -rd out=build/gds/lna.gds
signoff run signoff/lna.toml -j 8
```

The run on the sizes of b8e1789 ended `SIGNOFF OPEN lna (not signed off): 4 passed; open: spec`. lock,
drc, lvs and pex passed, and every binding row of lna and the project's own rows were met on the
extracted netlist at all 15 corners and over 40 mismatch samples. The rows left open are the four
rows of the bandgap, which is not built yet. The cell is 161,270 um2.

## Margins

Worst value of each binding row on the extracted netlist, written by
`python -m atrel.report margins values.csv` from the run's values table.

| row | worst | where | limit | margin | aimed for |
|---|---|---|---|---|---|
| s21 | 15.56 dB | all_slow | >= 15 | +0.562 | 1 (short) |
| s11 | -10.95 dB | all_slow | <= -10 | +0.953 | 1.5 (short) |
| s22 | -10.75 dB | passives_slow | <= -10 | +0.751 | 1.5 (short) |
| nf | 3.64 dB | all_slow | <= 4 | +0.36 | 0.5 (short) |
| ip1db | -19.63 dBm | all_slow | >= -20 | +0.367 | 0.5 (short) |
| idd | 14.77 mA | all_fast | <= 16 | +1.23 | 1 |
| vce | 1.393 V | passives_fast | <= 1.5 | +0.107 | 0.05 |
| s21_mismatch | 16.41 dB | tt sample 40 | >= 15 | +1.41 | 1 |
| nf_mismatch | 3.414 dB | tt sample 24 | <= 4 | +0.586 | 0.5 |
| vce_mismatch | 1.379 V | tt sample 18 | <= 1.5 | +0.121 | 0.05 |
| idd_mismatch | 13.23 mA | tt sample 34 | <= 16 | +2.77 | 1 |
| lna_lv_mos_voltage | 0.8103 V | hbt_bcs | <= 1.32 | +0.51 | 0.05 |
| vbc_max | -0.004439 V | passives_slow | <= 0.4 | +0.404 | 0.05 |
| q3_current | 0.2662 mA | passives_slow | >= 0.2 | +0.0662 | 0.02 |
| sink_margin | 0.1211 V | hbt_wcs | >= 0.05 | +0.0711 | 0.01 |
| vbc_max_mismatch | -0.02458 V | tt sample 13 | <= 0.4 | +0.425 | 0.05 |
| q3_current_mismatch | 0.2543 mA | tt sample 13 | >= 0.2 | +0.0543 | 0.02 |
| sink_margin_mismatch | 0.1215 V | tt sample 22 | >= 0.05 | +0.0715 | 0.01 |

Against the sizes signed off before (a0a4a96), input P1dB gained 0.29 dB of margin (it was the row
nearest its limit at 0.08 dB), S22 gained 0.11 dB and NF 0.04 dB, while S21 lost 0.43 dB and S11
1.36 dB. Scaled to its limit, the least margin rose from 0.004 (input P1dB) to 0.018 (input P1dB
again). Five rows still fall short of their aimed margins on the extracted netlist, because the
sizing carries no allowance for extraction.

## Stretch rows

Two stretch rows that were met before are now missed: S21 at all_slow and 2.375 V (14.95 dB against
15 dB) and S11 up to 11 GHz (-9.76 dB at all_slow). The sizing now holds the typical S21 at its
17 dB floor (17.00 dB at tt on the schematic), where the earlier sizes had 17.39 dB. Every stretch
row missed is listed with its figure in the pending list.
