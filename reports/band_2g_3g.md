# A 2 GHz to 3 GHz target on 12 mA: the refinement that climbs again while short

The target `tests/cases/targets/band_2g_3g.toml` asks for 16 dB of gain, an NF of 3.5 dB, 12 mA of
supply current and an input P1dB of -20 dBm at every corner, with the default's reflections, Vce
limit, corners and 40 mismatch samples. An earlier refinement of such a target stopped at trial 71
of 160 because no step within the smallest trust region improved, while input P1dB at all_slow was
still short. It was sized once with the refinement that climbs again while rows are short:

```
PDK=ihp-sg13g2 python -m atrel size tests/cases/targets/band_2g_3g.toml --design /tmp/d16 \
    --build /tmp/b16 --workers 3
```

The run used the code of commit ba3a7a8 and took about 35 minutes on 3 workers of the shared
machine. Its figures file names commit 80213a7, because that commit, which changed only the wording
of the search's lines and the tests, was made while the run was going and the file takes the commit
when it is written. The design was written to `/tmp/d16/lna_unmet` (not committed) and the command
exited with status 1.

## Search

The hand model met every limit of the target, with a least margin of -0.038 of its limit against the
aims (S21 at all_slow). The refinement ran 155 of its 160 trials.

| trials | climb | least margin at its end | binding row |
|---|---|---|---|
| 0 to 68 | from the hand model's sizing | -0.0990 on trial 46 | every_corner.ip1db_min_dbm at all_slow |
| 69 to 135 | again on trial 46, trust region 0.2 | -0.0974 on trial 112 | q3_current at passives_slow, 125 C, 2.625 V |
| 136 to 154 | again on trial 112, trust region 0.2 | no step, 5 trials left | |

The first two climbs moved before they stalled, so each began again where it stalled. The third
stalled where it began with 5 trials left, fewer than a climb needs, so no other start of the hand
model was taken. Trial 46 was itself a calibration point of the first climb, so the second climb's
calibration there gave the same P1dB offsets (all_slow -0.93 dB) and only the wider trust region was
new. Its steps of 0.2 and 0.1 did not improve, and its 67 trials gained 0.0016 of the limit. Trial
112 was a calibration point of the second climb in the same way.

## Worst figures

Schematic figures of trial 112 from the final check at the 15 corners (least S21, greatest S11, S22
and NF over 2 GHz to 3 GHz), and the worst of the 40 mismatch samples at tt.

| row | limit | worst | where | worst sample |
|---|---|---|---|---|
| every_corner.s21_min_db | >= 16 dB | 16.28 dB | all_slow | 16.74 dB |
| every_corner.s11_max_db | <= -10 dB | -13.60 dB | all_slow | -15.39 dB |
| every_corner.s22_max_db | <= -10 dB | -10.75 dB | passives_slow | -11.56 dB |
| every_corner.nf_max_db | <= 3.5 dB | 3.22 dB | all_slow | 3.05 dB |
| every_corner.ip1db_min_dbm | >= -20 dBm | -20.95 dBm | all_slow | |
| every_corner.idd_max_ma | <= 12 mA | 12.03 mA | all_fast | 10.67 mA |
| every_corner.vce_max_v | <= 1.5 V | 1.480 V | passives_fast | 1.468 V |

Input P1dB misses at all 15 corners, by 0.05 dB (all_fast) to 0.95 dB (all_slow), and the supply
current misses at all_fast by 0.03 mA. Every health row was met at every corner, at the seven ends
and in every sample. The target stays unmet.
