# Sign-off after the stability and headroom repair

The sizes of 4007087 (sinks in units of 60 um by 0.75 um, the sizing held at the cold and hot ends)
were laid out with the generator of 22f8525, which widens R7's leads, doubles the output track and
carries Q4's sink current on a TopMetal1 strap, and signed off:

```
make views layout
signoff run signoff/lna.toml -j 8
```

The run ended `SIGNOFF FAIL lna (not signed off): 5 passed; failed: spec`. lock, drc, lvs, pex and
faults passed. Every binding row of the amplifier except stability_assembly was met on the extracted
netlist at all 15 corners and over 40 mismatch samples, and the four rows of the bandgap are open
because it is not built. The one failure outside the pending list was the pending row of
sink_margin_ends, which the run met, and that row has been removed. The cell is 170,855 um2.

## Margins

Worst value of each binding row on the extracted netlist, written by
`python -m atrel.report margins values.csv` from the run's values table.

| row | worst | where | limit | margin | aimed for |
|---|---|---|---|---|---|
| s21 | 15.52 dB | all_slow | >= 15 | +0.516 | 1 (short) |
| s11 | -10.73 dB | all_slow | <= -10 | +0.732 | 1.5 (short) |
| s22 | -11.06 dB | passives_slow | <= -10 | +1.06 | 1.5 (short) |
| nf | 3.654 dB | all_slow | <= 4 | +0.346 | 0.5 (short) |
| ip1db | -19.75 dBm | all_slow | >= -20 | +0.246 | 0.5 (short) |
| idd | 15.09 mA | all_fast | <= 16 | +0.914 | 1 (short) |
| vce | 1.396 V | passives_fast | <= 1.5 | +0.104 | 0.05 |
| stability | 1.711  | res_wcs | >= 1 | +0.711 |  |
| stability_assembly | 0.2135  | all_fast | >= 1 | -0.786 |  |
| s21_mismatch | 16.01 dB | tt sample 3 | >= 15 | +1.01 | 1 |
| nf_mismatch | 3.381 dB | tt sample 22 | <= 4 | +0.619 | 0.5 |
| vce_mismatch | 1.381 V | tt sample 22 | <= 1.5 | +0.119 | 0.05 |
| idd_mismatch | 13.44 mA | tt sample 37 | <= 16 | +2.56 | 1 |
| lna_lv_mos_voltage | 0.826 V | hbt_bcs | <= 1.32 | +0.494 | 0.05 |
| kick_decay | 0.0002777  | all_slow | <= 0.01 | +0.00972 |  |
| vbc_max | 0.0299 V | passives_slow | <= 0.4 | +0.37 | 0.05 |
| q3_current | 0.3442 mA | passives_slow | >= 0.2 | +0.144 | 0.02 |
| sink_margin | 0.1846 V | hbt_wcs | >= 0.05 | +0.135 | 0.01 |
| vbc_max_mismatch | 0.01229 V | tt sample 28 | <= 0.4 | +0.388 | 0.05 |
| q3_current_mismatch | 0.3347 mA | tt sample 18 | >= 0.2 | +0.135 | 0.02 |
| sink_margin_mismatch | 0.1947 V | tt sample 3 | >= 0.05 | +0.145 | 0.01 |

## Rows at the temperature and supply ends, and the new stretch rows

Read from the same values table.

| row | worst | where | limit | met |
|---|---|---|---|---|
| sink_margin_ends | 0.0553 V | hbt_wcs, -40 C, 2.375 V | >= 0.05 V | yes |
| q3_current_ends | 0.275 mA | passives_slow, 125 C, 2.625 V | >= 0.2 mA | yes |
| ip1db_cold (stretch) | -20.89 dBm | all_slow, -40 C | >= -20 dBm | no, 13 of 15 |
| s11_temp (stretch) | -9.01 dB | all_slow, 125 C | <= -10 dB | no, 7 of 30 |
| s22_temp (stretch) | -10.72 dB | passives_slow, 125 C | <= -10 dB | yes |
| vce_peak (stretch) | 1.572 V | hbt_wcs | <= 1.5 V | no, 15 of 15 |
| vce_peak_cold (stretch) | 1.688 V | hbt_wcs, -40 C | <= 1.5 V | no, 15 of 15 |

## Output match after the wider leads

S22 on the extracted netlist is -11.06 dB at passives_slow, a margin of 1.06 dB, where the sizes
and leads of the earlier sign-off gave -10.75 dB. On those earlier sizes alone, the wider leads of R7
took S22 at passives_slow from -10.75 dB to -11.06 dB and the doubled output track to -11.20 dB
(`signoff sim signoff/lna.toml sp --corner passives_slow` on the extracted netlist). The series
resistance of R7's leads fell from 9.45 ohm to 5.58 ohm, of which about 3.1 ohm is the contact
resistance inside R7.

## Sink margin against input P1dB

A sizing run that aimed 45 mV past the sink margin's limit met sink_margin_ends on the extracted
netlist (0.071 V at hbt_wcs, -40 C and 2.375 V) but left input P1dB at -20.09 dBm at all_slow, a
binding row, so those sizes were not kept. The layout took the rest instead. With Q4's emitter
current on a TopMetal1 strap from R6a to Ms4 and the mirror's ground leaving at both ends of the
array, the drop along e4b at hbt_wcs, -40 C and 2.375 V fell from 19.1 mV to 3.4 mV and the rise of
the sink's ground from 9.7 mV to 3.0 mV, and the extracted margin rose from 0.0384 V to 0.0553 V
(`signoff sim signoff/lna.toml op --corner hbt_wcs --at temp=-40 --at vdd=2.375`, layouts of 76d585a
and 22f8525). Input P1dB at all_slow rose from -19.86 dBm to -19.75 dBm with it.
