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

RFIN and RFOUT carry the amplifier's DC bias, so each port must reach its source or load through a
series DC-blocking capacitor. The sp, sp_package and kick testbenches use 1 uF, the p1db testbench
100 pF, and the op testbench leaves both ports open.

| corner | S21 (dB) | S11 (dB) | S22 (dB) | NF (dB) | input P1dB (dBm) | supply (mA) | largest Vce (V) | Q3 (mA) | sink margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 17.00 | -12.68 | -12.85 | 3.24 | -19.22 | 13.60 | 1.38 | 0.37 | 0.23 |
| hbt_wcs | 16.30 | -12.40 | -12.92 | 3.49 | -19.05 | 13.49 | 1.39 | 0.39 | 0.20 |
| hbt_bcs | 17.68 | -12.97 | -12.78 | 3.02 | -19.42 | 13.70 | 1.36 | 0.35 | 0.24 |
| all_slow | 16.06 | -11.53 | -11.64 | 3.54 | -19.68 | 12.04 | 1.39 | 0.36 | 0.23 |
| all_fast | 17.91 | -13.48 | -14.40 | 3.02 | -18.77 | 15.45 | 1.37 | 0.37 | 0.22 |
| passives_slow | 17.79 | -12.58 | -11.50 | 3.00 | -19.62 | 12.99 | 1.36 | 0.33 | 0.24 |
| passives_fast | 16.12 | -12.69 | -14.57 | 3.53 | -18.82 | 14.33 | 1.40 | 0.41 | 0.21 |

These are schematic figures over 0.5 GHz to 5 GHz from `make run` with the sizing code of commit
4007087 (S21 least, S11, S22 and NF greatest). The sink margin is the least Vds - Vdsat of the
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

atrel always takes the kit from `$PDK_ROOT/ihp-sg13g2` and runs ngspice and xschem with
`PDK=ihp-sg13g2`, whatever `$PDK` names, and `atrel size` prints the kit's path in its first line.
Before the hand step, `atrel size` stops with a one-line error if ngspice or xschem is not on `PATH`
or a kit file that the testbenches read is missing.

## Sign-off

`make views` writes the schematic, symbol, netlist and testbenches from `design/lna/sizes.toml`, and
`make layout` writes `build/gds/lna.gds` from the same file. `make layout-bgr` writes the bandgap's
`build/gds/bgr.gds` from `design/bgr/sizes.toml`, and `BGR_SIZES=FILE` draws it from another sizes
file or from a netlist, as the bgr layout page of the documentation describes. The block is signed off only when the
last line of `signoff run signoff/lna.toml` is `SIGNOFF PASS`. The run also plants the
specification's two design faults in a copy of the project, rebuilt by `make views layout`: R3 at
twice its resistance must fail S11, and Q1 cut to a single emitter (Q1b removed) must fail both NF
and S21. Every row, figure or check that is still open is listed with its reason in
`signoff/pending`. The kit's latch-up rule LU.b, as the deck that signoff runs reads it, reports an
N+Activ shape only when no p+ substrate tie lies within 20 um of any of its parts; the layout tests
in `tests/test_layout.py` hold every part of every such shape within that reach.
