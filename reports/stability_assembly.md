# Stability in the package model

The binding row stability_assembly asks for an Edwards-Sinsky mu of at least 1 from 0.1 GHz to
30 GHz in the sp_package testbench (1 nH in series with VCC, 0.1 nH of ground shared by the block
and both ports). It is not met. The signed-off sizes give 0.211 at all_fast on the extracted
netlist (0.21 to 0.96 over the 15 corners, `signoff run signoff/lna.toml` at 929c013) and -0.155
at 18.45 GHz on the schematic. The plain row stability (ideal ground) is met with mu above 3.

## Mechanism

The output port's current returns to the board through the shared ground bond, so the paddle
moves by jwL times that current and the input port sees it in series with its source. The bond
sets the reverse transmission. At all_fast and 15 GHz, S12 is -18.0 dB in the package and -51.7 dB
with an ideal ground, while S21 is 18.1 dB in the package and 13.5 dB without it, so |S12 S21|
reaches 1.00 between 10 GHz and 20 GHz. These figures are from ngspice on the sp and sp_package
decks that `signoff sim` writes, on the netlist of the first sizing attempt below.

To hold mu above 1, S21 near 15 GHz must fall well below its in-band value while S21 at 5 GHz stays
inside the gain window (17 dB to 19 dB at tt over the band, at least 15 dB at every corner) and
input P1dB stays at -20 dBm or better. Every remedy that could be drawn here is a first-order RC
roll-off, which takes about 1 dB of S21 at the band edge for each 0.6 of mu, and the band edge
has about 1 dB to give.

## Remedies tried on the signed-off sizes

Each element was added to the schematic netlist of ce06b47 and run in the sp_package and sp decks
at all 15 corners (ngspice 45, one run per corner). The exploration script was a session script
and is not kept. Worst values over the corners:

| change | mu, package | S21 (dB) | S11 (dB) | NF (dB) |
|---|---|---|---|---|
| none | -0.155 | 16.03 | -11.58 | 3.53 |
| 20 ohm in Q4's base (4 corners) | -0.086 | | | |
| 50 ohm in Q4's base (4 corners) | 0.014 | | | |
| 80 ohm in Q2's base (4 corners) | -0.128 | | | |
| 10 pF from VCC to ground (4 corners) | -0.135 | | | |
| 100 fF across R1 | 0.808 | 14.80 | -11.08 | 3.70 |
| 130 fF across R1 | 1.104 | 14.37 | -10.20 | 3.76 |
| 160 fF across R1 | 1.402 | 13.93 | -9.36 | 3.84 |
| 300 ohm and 100 fF across R3 | -0.067 | 13.05 | -10.73 | 4.25 |
| 300 fF across R5 | 0.295 | 13.94 | -10.51 | 3.61 |
| 60 fF from RFOUT to Q4's base | 0.129 | 15.98 | -11.63 | 3.52 |
| 50 ohm and 300 fF from RFOUT to ground | 0.174 | 14.77 | -11.58 | 3.54 |
| 200 fF from RFIN to ground | -0.251 | 15.63 | -8.30 | 3.80 |
| Cc2 at 10 um or 70 um, or to vq | -0.13 to -0.16 | 15.96 to 16.05 | -11.2 to -11.8 | 3.53 |
| C3 returned to VCC | -0.133 | 16.03 | -11.58 | 3.53 |
| stage 2 sinks on a second 0.1 nH bond (4 corners) | 0.203 | | | |

Rows marked (4 corners) were run at tt, all_fast, passives_slow and hbt_bcs in the package deck
only, so their band figures are left out. Only the capacitor across R1 reaches mu 1, and then S21 falls below 15 dB at
all_slow.

## Sizing attempts

Each attempt ran `python -m atrel size targets/uwb_lna.toml` with the element fixed and the
resistors refined by ngspice, with Ms4, Mr4 and Mf4 in units of 60 um by 0.75 um and the cold and
hot ends of the target.

| attempt | element | stability rows in the cost | mu, package, schematic | what broke |
|---|---|---|---|---|
| 1 | 123 fF across R1 | yes | 0.41 at all_fast | input P1dB at 12 corners (-20.73 dBm at passives_slow), Q3 0.180 mA at passives_slow, 125 C, 2.625 V |
| 2 | 35 ohm into Q4's base, 340 fF from the base to ground | yes | 0.77 at all_fast | input P1dB at every corner (-21.76 dBm at passives_slow), S21 19.66 dB at tt at 0.5 GHz |
| 3 | as attempt 2, P1dB calibrated every 12 trials | no | not run | input P1dB at 8 corners (-20.77 dBm at all_slow), S21 19.04 dB at tt |

The search raised the low-band gain to keep 17 dB at 5 GHz at tt, and input P1dB fell with it.
Attempt 2 was also laid out, and DRC and LVS were clean. On its extracted netlist mu in the package
rose to 1.54 at all_fast (1.54 to 2.16 at six corners), because the wire from the base node to a
capacitor in the bias row added capacitance there. The same wiring took S21 to 12.96 dB at all_slow,
S11 to -9.10 dB and NF to 4.20 dB, so that layout was not kept.

## What is left

The remedies that remain are outside what this issue may change. A ground pad and bond for the
output loop alone needs a second ground port, and the specification names the ports. A lower gain
window, for example 15 dB to 17 dB at tt, would leave room for the roll-off and for input P1dB, but
the gain window is the plan's. An inductive roll-off is excluded by the inductorless design. Until
one of these is chosen, stability_assembly stays in `signoff/pending` with the figure of the
signed-off sizes, and the sizing does not carry the stability rows, because a search that holds an
unreachable row gives up the rows that are met.
