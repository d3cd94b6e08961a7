# A 2 GHz to 3 GHz target on 12 mA: no retry on a point already calibrated

The target `tests/cases/targets/band_2g_3g.toml` asks for 16 dB of gain, an NF of 3.5 dB, 12 mA of
supply current and an input P1dB of -20 dBm at every corner, with the default's reflections, Vce
limit, corners and 40 mismatch samples. In the earlier run of this target the first climb stalled on
one of its own calibration points, and the retry there gained 0.0016 of the limit in 67 trials while
no other start of the hand model was tried. The refinement now starts a climb again on its stalled
point only when that point was not a calibration point of the climb and the climb gained at least
0.005 of the limit. Otherwise the next start of the hand model is taken. The target was sized once
with that rule:

```
PDK=ihp-sg13g2 python -m atrel size tests/cases/targets/band_2g_3g.toml --design /tmp/d16c \
    --build /tmp/b16c --workers 3
```

The run used the code of commit 199ee7b, which its figures file names, and took about 16 minutes on
3 workers of the shared machine. The design was written to `/tmp/d16c/lna_unmet` (not committed),
and the command ended with the error that names the missed row. The design was neither laid out nor
put through signoff.

## Search

The hand model met every limit of the target, with a least margin of -0.0376 of its limit against
the aims (S21 at all_slow). The refinement ran all 160 of its trials in two climbs.

| trials | climb | least margin at its start | least margin at its end | binding row at its end |
|---|---|---|---|---|
| 0 to 68 | from the hand model's sizing | -0.6640 (q3_current at passives_slow, 125 C, 2.625 V) | -0.0990 on trial 46 | every_corner.ip1db_min_dbm at all_slow |
| 69 to 159 | from the hand model's best with the supply current at tt at least 11.4 mA | -0.4063 (vbc_max at passives_slow, 125 C, 2.625 V) | -0.0937 on trial 159 | every_corner.s11_max_db at all_slow |

The first climb ended as in the earlier run, on trial 46 with the same margin. It calibrated on
trials 0, 13, 28 and 46 and stalled when no step within 0.005 improved on trial 46. Trial 46 was a
calibration point of that climb, so the search took the first other start of the hand model instead
of a retry. The second climb calibrated on trials 69, 82, 98, 114, 136 and 152 and was still
improving when the budget ran out. Its last step, trial 159, was the best trial of the run, and its P1dB figures are the estimate
from the calibration on trial 152. No further start of the hand model was reached.

Against the earlier run, the least margin of the best trial rose from -0.0974 to -0.0937 of its
limit, and the binding row moved from q3_current to the input reflection at all_slow.

## Worst figures

Schematic figures of trial 159 from the final check at the 15 corners (least S21, greatest S11, S22
and NF over 2 GHz to 3 GHz), and the worst of the 40 mismatch samples at tt.

| row | limit | worst | where | worst sample |
|---|---|---|---|---|
| every_corner.s21_min_db | >= 16 dB | 16.76 dB | all_slow | 17.29 dB |
| every_corner.s11_max_db | <= -10 dB | -10.97 dB | all_slow | -12.25 dB |
| every_corner.s22_max_db | <= -10 dB | -10.79 dB | passives_slow | -11.60 dB |
| every_corner.nf_max_db | <= 3.5 dB | 3.22 dB | all_slow | 3.04 dB |
| every_corner.ip1db_min_dbm | >= -20 dBm | -20.92 dBm | all_slow | |
| every_corner.idd_max_ma | <= 12 mA | 11.99 mA | all_fast | 10.63 mA |
| every_corner.vce_max_v | <= 1.5 V | 1.479 V | passives_fast | 1.466 V |

Input P1dB misses at all 15 corners, by 0.13 dB (res_bcs) to 0.92 dB (all_slow). The supply current,
which missed at all_fast in the earlier run, is met there with 0.01 mA to spare. Every other row of
the target and every health row was met at every corner, at the seven ends and in every sample. The
target stays unmet, and input P1dB is its listed miss.
