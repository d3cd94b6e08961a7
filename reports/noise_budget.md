# Noise budget with the real bias devices

Written by `python -m atrel.hand.budget design/lna/sizes.toml` at commit cb29127, at 2 GHz, 50 ohm source, noiseless 50 ohm load. Rows below 1 % of F - 1 are left out.

### tt

F - 1 at 2 GHz is 0.956 by the hand model and 0.956 by `.noise` (NF 2.91 dB and 2.91 dB).

| device | hand | .noise | share of F - 1 (.noise) |
|---|---|---|---|
| Q1 | 0.2215 | 0.2214 | 23.2 % |
| Q1b | 0.2215 | 0.2214 | 23.2 % |
| R2a | 0.1439 | 0.1440 | 15.1 % |
| R3 | 0.1272 | 0.1276 | 13.3 % |
| R1 | 0.0859 | 0.0861 | 9.0 % |
| Q4 | 0.0369 | 0.0367 | 3.8 % |
| Rinj | 0.0327 | 0.0328 | 3.4 % |
| Q2 | 0.0323 | 0.0324 | 3.4 % |
| R6a | 0.0315 | 0.0317 | 3.3 % |

The bias devices (C2, C3, Cq, Qref, Qs1, Qs4, Rinj, Rq, Rref, Rs1, Rs4, Rsref) add 0.0378 to F - 1 in `.noise`.

### hbt_wcs

F - 1 at 2 GHz is 1.085 by the hand model and 1.086 by `.noise` (NF 3.19 dB and 3.19 dB).

| device | hand | .noise | share of F - 1 (.noise) |
|---|---|---|---|
| Q1 | 0.2594 | 0.2594 | 23.9 % |
| Q1b | 0.2594 | 0.2594 | 23.9 % |
| R2a | 0.1443 | 0.1445 | 13.3 % |
| R3 | 0.1312 | 0.1315 | 12.1 % |
| R1 | 0.0972 | 0.0974 | 9.0 % |
| Q4 | 0.0522 | 0.0520 | 4.8 % |
| Q2 | 0.0452 | 0.0454 | 4.2 % |
| R6a | 0.0353 | 0.0355 | 3.3 % |
| Rinj | 0.0327 | 0.0328 | 3.0 % |
| R7 | 0.0116 | 0.0118 | 1.1 % |

The bias devices (C2, C3, Cq, Qref, Qs1, Qs4, Rinj, Rq, Rref, Rs1, Rs4, Rsref) add 0.0382 to F - 1 in `.noise`.
