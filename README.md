# atrel

atrel sizes an inductorless two-stage SiGe HBT low-noise amplifier with resistive feedback on IHP
SG13G2 for 0.5 GHz to 5 GHz, first from hand equations and then against batch ngspice over the
corners. From the one sizes file it writes the schematic, netlists, testbenches and layout of the
sized block, which the machine's sign-off command then checks.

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
