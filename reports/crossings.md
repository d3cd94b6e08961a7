# Crossings outside the corners

The op and sp testbenches were run once on the extracted netlist of commit a0a4a96 (the layout and
extraction of the sign-off run in the margins report) at the crossings that the ranges allow, with
these commands:

```
signoff sim signoff/lna.toml op sp --corner all_slow --at temp=-40 --samples 0
signoff sim signoff/lna.toml op sp --corner all_fast --at temp=125 --at vdd=2.375 --samples 0
signoff sim signoff/lna.toml op sp --corner passives_slow,passives_fast --samples 0
```

The first two also ran the rows that have temperature or supply points of their own at those
points, and the third ran the passive crossings at -40 C, 125 C, 2.375 V and 2.625 V for the same
reason.

| crossing | S21 (dB) | S11 (dB) | S22 (dB) | NF (dB) | supply (mA) | Vce (V) | Vbc (V) | Q3 (mA) | sink margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| all_slow, -40 C | 16.88 | -14.13 | -11.06 | 2.83 | 10.99 | 1.491 | -0.091 | 0.373 | 0.121 |
| all_slow, -40 C, 2.375 V | 16.28 | -13.33 | -11.16 | 2.94 | 9.89 | 1.489 | -0.092 | 0.407 | 0.051 |
| all_fast, 125 C, 2.375 V | 16.41 | -12.10 | -12.51 | 4.40 | 14.75 | 1.194 | 0.154 | 0.227 | 0.155 |
| passives_slow | 17.82 | -13.66 | -10.64 | 3.13 | 12.65 | 1.358 | 0.051 | 0.254 | 0.169 |
| passives_fast | 16.26 | -13.58 | -12.94 | 3.64 | 13.82 | 1.396 | -0.045 | 0.335 | 0.140 |
| passives_slow, 125 C | 16.69 | -11.17 | -10.03 | 4.34 | 13.54 | 1.186 | 0.239 | 0.180 | 0.260 |
| passives_fast, -40 C | 17.09 | -14.50 | -12.37 | 2.81 | 13.05 | 1.497 | -0.092 | 0.416 | 0.091 |

The amplifier keeps working at every crossing in the table: the diode Q3 conducts, every sink stays
saturated, Vbc of every non-diode HBT stays below 0.4 V, and no thin-oxide device sees more than
0.99 V. At passives_fast, 125 C and 2.375 V only the sp testbench ran (S21 14.46 dB, S11 -11.09 dB,
S22 -12.79 dB, NF 5.09 dB). The binding rows of the specification hold at every crossing at 27 C and
2.5 V. These figures miss a limit or come within 10 mV of one:

| crossing | figure | value | limit | listed as |
|---|---|---|---|---|
| all_fast, 125 C, 2.375 V | NF | 4.40 dB | 4 dB | stretch row nf_hot_low_supply, in `signoff/pending` |
| passives_fast, 125 C, 2.375 V | S21, NF | 14.46 dB, 5.09 dB | 15 dB, 4 dB | stretch rows s21_hot_low_supply and nf_hot_low_supply |
| passives_slow, 125 C | Q3's current | 0.180 mA | 0.2 mA at the 27 C corners | not a row at 125 C; the hot supply ends of the refinement hold it at all_fast only |
| all_slow, -40 C, 2.375 V | sink margin | 0.051 V | 0.05 V at the 27 C corners | not a row at -40 C and 2.375 V |
| passives_fast, -40 C | Vce | 1.497 V | 1.5 V | stretch row vce_temp, met by 3 mV |

The noise figure against a 290 K source passes 4 dB hot at several corners, as the stretch rows at
125 C in `signoff/pending` show. Q3's current falls when hot and is lowest where slow passives meet
fast transistors; its cause has not been traced yet. Neither is a row of the specification at these
points, and both are kept here for the bandgap issue, whose reference current will no longer follow
Vgs.
