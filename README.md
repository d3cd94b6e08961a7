# atrel

atrel sizes an inductorless two-stage SiGe HBT low-noise amplifier with resistive feedback on IHP
SG13G2 for 0.5 GHz to 5 GHz, first from hand equations and then against batch ngspice over the
corners. From the one sizes file it writes the schematic, netlists, testbenches and layout of the
sized block, which the machine's sign-off command then checks.

## Design

The amplifier `lna` has a common-emitter input pair (Q1 and Q1b, twenty emitters in all) with
shunt feedback R3 from the follower Q2, and a common-emitter output stage Q4 with a diode-connected
Q3 and R5 in its shunt feedback. Q1 and Q4 draw their currents from npn13G2 sinks with rppd
degeneration under C2 and C3, mirrored from a resistor-fed reference diode. A current through Rinj
from the filtered rail vq sets the DC drop across R3. The sizes are in `design/lna/sizes.toml`, and
`design/lna/figures.toml` holds the figures of the run that wrote them.

| corner | S21 (dB) | S11 (dB) | S22 (dB) | NF (dB) | input P1dB (dBm) | supply (mA) | largest Vce (V) |
|---|---|---|---|---|---|---|---|
| tt | 16.99 | -12.13 | -16.35 | 3.18 | -18.89 | 13.73 | 1.39 |
| hbt_wcs | 15.78 | -11.61 | -17.58 | 3.46 | -19.19 | 12.94 | 1.41 |
| hbt_bcs | 18.13 | -12.62 | -14.26 | 2.95 | -19.43 | 14.48 | 1.37 |
| all_slow | 15.85 | -11.16 | -15.23 | 3.40 | -19.51 | 12.06 | 1.40 |
| all_fast | 17.52 | -12.47 | -17.28 | 3.05 | -18.70 | 15.62 | 1.38 |

These are schematic figures over 0.5 GHz to 5 GHz from `make run` at commit 12d8b8f (S21 least,
S11, S22 and NF greatest). The signed-off figures come from the extracted layout, over every corner
of the specification and 40 mismatch samples, in `reports/`.

## Use

```
make run
make test
```

`make run` sizes the default target `targets/uwb_lna.toml`, writes the views into `design/` and
prints the table of figures. `make test` runs the tests. Both create a virtual environment in
`.venv` with Python 3.11 and install the pinned packages on the first call.

## Tools

The following must be installed on the machine.

| tool | use |
|---|---|
| Python 3.11 | the package (`PYTHON=...` selects another interpreter) |
| ngspice 45 | every simulation |
| KLayout | layout generation and DRC |
| xschem | schematics and their netlists |
| IHP SG13G2 PDK under `$PDK_ROOT` | models, PCells and rule decks |
| `signoff` | sign-off of the block |

## Sign-off

The block is signed off only when the last line of `signoff run signoff/lna.toml` is
`SIGNOFF PASS`. Every row, figure or check that is still open is listed with its reason in
`signoff/pending`.
