# Noise budget with the real bias devices

Written by `python -m atrel.hand.budget design/lna/sizes.toml` at commit 65109af, at 2 GHz, 50 ohm source, noiseless 50 ohm load. Rows below 1 % of F - 1 are left out.

### tt

F - 1 at 2 GHz is 0.952 by the hand model and 0.953 by `.noise` (NF 2.91 dB and 2.91 dB).

| device | hand | .noise | share of F - 1 (.noise) |
|---|---|---|---|
| Q1 | 0.2186 | 0.2185 | 22.9 % |
| Q1b | 0.2186 | 0.2185 | 22.9 % |
| R2a | 0.1450 | 0.1452 | 15.2 % |
| R3 | 0.1254 | 0.1257 | 13.2 % |
| R1 | 0.0862 | 0.0864 | 9.1 % |
| Q4 | 0.0382 | 0.0379 | 4.0 % |
| R6a | 0.0344 | 0.0346 | 3.6 % |
| Q2 | 0.0325 | 0.0326 | 3.4 % |
| Rinj | 0.0292 | 0.0293 | 3.1 % |
| R7 | 0.0113 | 0.0114 | 1.2 % |

The bias devices (C2, C3, Cq, Qref, Qs1, Qs4, Rinj, Rq, Rref, Rs1, Rs4, Rsref) add 0.0342 to F - 1 in `.noise`.

### hbt_wcs

F - 1 at 2 GHz is 1.082 by the hand model and 1.083 by `.noise` (NF 3.18 dB and 3.19 dB).

| device | hand | .noise | share of F - 1 (.noise) |
|---|---|---|---|
| Q1 | 0.2556 | 0.2556 | 23.6 % |
| Q1b | 0.2556 | 0.2556 | 23.6 % |
| R2a | 0.1455 | 0.1456 | 13.4 % |
| R3 | 0.1291 | 0.1295 | 12.0 % |
| R1 | 0.0969 | 0.0970 | 9.0 % |
| Q4 | 0.0542 | 0.0540 | 5.0 % |
| Q2 | 0.0453 | 0.0454 | 4.2 % |
| R6a | 0.0387 | 0.0390 | 3.6 % |
| Rinj | 0.0292 | 0.0293 | 2.7 % |
| R7 | 0.0140 | 0.0141 | 1.3 % |

The bias devices (C2, C3, Cq, Qref, Qs1, Qs4, Rinj, Rq, Rref, Rs1, Rs4, Rsref) add 0.0346 to F - 1 in `.noise`.
