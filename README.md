# atrel

atrel sizes an inductorless two-stage SiGe HBT low-noise amplifier with resistive feedback on IHP
SG13G2 for 0.5 GHz to 5 GHz, first from hand equations and then against batch ngspice over the
corners. From the one sizes file it writes the schematic, netlists, testbenches and layout of the
sized block, which the machine's sign-off command then checks.

## Design

The amplifier `lna` has a common-emitter input pair (Q1 and Q1b, twenty emitters in all) with
shunt feedback R3 from the follower Q2, and a common-emitter output stage Q4 with a diode-connected
Q3 and R5 in its shunt feedback. The emitter currents of Q1 and Q4 and the current of Q3 are set by
sg13_lv NMOS mirror outputs (Ms1, Ms4 and Mf4) of repeated units, Ms1 and Ms4 under the bypass
capacitors C2 and C3. Stage 1, the injection resistor Rinj and both mirror references take their
supply from the filtered rail vq (Rq and Cq), so that only R7 and Q4 hang on the supply pad. The
sizes are in `design/lna/sizes.toml`, `design/lna/figures.toml` holds the figures of the run that
wrote them, and the Design notes give the reasons for the bias and the supply.

| corner | S21 (dB) | S11 (dB) | S22 (dB) | NF (dB) | input P1dB (dBm) | supply (mA) | largest Vce (V) | Q3 (mA) | sink margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 17.00 | -12.77 | -13.06 | 3.22 | -19.05 | 13.47 | 1.37 | 0.33 | 0.18 |
| hbt_wcs | 16.31 | -12.47 | -13.17 | 3.46 | -18.90 | 13.34 | 1.39 | 0.36 | 0.16 |
| hbt_bcs | 17.67 | -13.07 | -12.95 | 3.02 | -19.26 | 13.58 | 1.36 | 0.31 | 0.20 |
| all_slow | 16.03 | -11.58 | -11.84 | 3.53 | -19.56 | 11.88 | 1.38 | 0.34 | 0.19 |
| all_fast | 17.93 | -13.65 | -14.61 | 3.01 | -18.56 | 15.35 | 1.36 | 0.33 | 0.17 |
| passives_slow | 17.75 | -12.66 | -11.64 | 3.00 | -19.44 | 12.90 | 1.35 | 0.29 | 0.19 |
| passives_fast | 16.16 | -12.80 | -14.85 | 3.50 | -18.66 | 14.15 | 1.39 | 0.38 | 0.17 |

These are schematic figures over 0.5 GHz to 5 GHz from `make run` with the sizing code of commit
57958d5 (S21 least, S11, S22 and NF greatest). The sink margin is the least Vds - Vdsat of the
mirror outputs. The signed-off figures come from the extracted layout, over every corner of the
specification and 40 mismatch samples, in the report on the sign-off of the target's rows. The
crossings outside the corners were run on the sizes before these and are in the report on the
crossings.

## Use

```
make run
make test
```

`make run` sizes the default target `targets/uwb_lna.toml`, checks the result at every corner of the
target and over its mismatch samples, writes the views into `design/` and prints the table of
figures. It runs one ngspice process for each core, and `ATREL_WORKERS=N` sets another count.
`make test` runs the tests. Both create a virtual environment in `.venv` with Python 3.11 and
install the pinned packages on the first call.

A target of your own is sized with `.venv/bin/python -m atrel size TARGET --design DIR` and printed
with `.venv/bin/python -m atrel table --design DIR`. The target file carries the band, the ports,
the supply, the P1dB frequency, every limit and the corners, as the Targets page of the
documentation describes. A design that misses a row of its target is written to `DIR/lna_unmet`
with every miss printed, and the command exits with status 1, so `make run` stops there.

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

`make views` writes the schematic, symbol, netlist and testbenches from `design/lna/sizes.toml`, and
`make layout` writes `build/gds/lna.gds` from the same file. The block is signed off only when the
last line of `signoff run signoff/lna.toml` is `SIGNOFF PASS`. The run also plants the
specification's two design faults in a copy of the project, rebuilt by `make views layout`: R3 at
twice its resistance must fail S11, and Q1 cut to a single emitter (Q1b removed) must fail both NF
and S21. Every row, figure or check that is still open is listed with its reason in
`signoff/pending`.
