# A narrow-band target: 2.4 GHz to 2.5 GHz

The target `tests/cases/targets/narrow_band.toml` keeps the default's ports, supply, limits and
corners and narrows the band to 2.4 GHz to 2.5 GHz, with the P1dB point at 2.45 GHz. It was sized
as `make run` sizes the default, with 160 trials at most, every corner of the specification and 40
mismatch samples, into a design folder of its own:

```
python -m atrel size tests/cases/targets/narrow_band.toml --design build/narrow/design \
    --build build/narrow/sizing --workers 4
```

The run at commit 57958d5 shared the machine's 8 cores with `make run` on the default target and took
about 12 minutes. The hand model met every row, the refinement stopped by its own rule at trial 67,
and the final check met every row of the target and every health row at all 15 corners, at the four
operating points of the ends and in all 40 samples. The command exited with status 0 and wrote
`build/narrow/design/lna` (not committed). `atrel table --design build/narrow/design` judged the
figures against the narrow target; with `--target targets/uwb_lna.toml` it refused them, because they
were measured over another band.

## Worst figures

Schematic figures from the final check (least S21, greatest S11, S22 and NF over the target's band),
beside those of the default target's `make run` at the same commit.

| row | limit | 2.4 GHz to 2.5 GHz | where | 0.5 GHz to 5 GHz | where |
|---|---|---|---|---|---|
| typical.s21_min_db | >= 17 dB | 17.04 dB | tt | 17.00 dB | tt |
| typical.s21_max_db | <= 19 dB | 17.07 dB | tt | 18.22 dB | tt |
| typical.idd_max_ma | <= 13.9 mA | 13.12 mA | tt | 13.47 mA | tt |
| typical.vce_max_v | <= 1.4 V | 1.335 V | tt | 1.372 V | tt |
| typical.op1db_min_dbm | >= -3 dBm | -2.66 dBm | tt | -2.02 dBm | tt |
| every_corner.s21_min_db | >= 15 dB | 16.29 dB | all_slow | 16.03 dB | all_slow |
| every_corner.s11_max_db | <= -10 dB | -11.92 dB | all_slow | -11.58 dB | all_slow |
| every_corner.s22_max_db | <= -10 dB | -11.80 dB | passives_slow | -11.64 dB | passives_slow |
| every_corner.nf_max_db | <= 4 dB | 3.41 dB | all_slow | 3.53 dB | all_slow |
| every_corner.ip1db_min_dbm | >= -20 dBm | -19.13 dBm | all_slow | -19.56 dBm | all_slow |
| every_corner.idd_max_ma | <= 16 mA | 14.95 mA | all_fast | 15.35 mA | all_fast |
| every_corner.vce_max_v | <= 1.5 V | 1.357 V | passives_fast | 1.393 V | passives_fast |
| q3_current | >= 0.2 mA | 0.273 mA | all_fast, 125 C, 2.375 V | 0.268 mA | all_fast, 125 C, 2.375 V |
| sink_margin | >= 0.05 V | 0.076 V | tt, 2.375 V | 0.110 V | tt, 2.375 V |

Over the narrow band the gain is flat within 0.03 dB at tt, so the typical window binds only at its
floor, and the sizing spends the rest on match and P1dB. The two designs differ in every resistor
except Rq, which the sizing does not move, and share the topology, the emitter counts and the
mirror units.

## Band figures against a plain sweep

The narrow design's sp testbench was run once more at tt beside a plain `sp lin 101 2.4e9 2.5e9`
deck with its own measurements (the reference deck of the band tests). Every band figure agreed to
the fourth decimal: S21 17.0413 dB to 17.0735 dB, S11 -13.8432 dB, S22 -13.0416 dB, NF 3.1406 dB,
flatness 0.0322 dB. The same comparison on the committed default design is a test of the band
testbench.

These designs are not laid out or extracted; only the default target's design is signed off.
