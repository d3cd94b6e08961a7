# CI on two cores

`.ci/run` was run once in a fresh clone of commit ccd9847 with an empty HOME, bound to two cores by
`taskset -c 0,1` and timed by GNU time. It passed, with the verdict `SIGNOFF OPEN`.

| stage | wall time |
|---|---|
| setup | 0 s |
| test (`make test`, venv and packages from PyPI included) | 168 s |
| sizing-smoke (hand step, 8 ngspice trials, final check at tt with 4 samples, 2 workers) | 107 s |
| views (xschem netlist and benches, compared with the committed ones) | 1 s |
| layout (klayout.db generator) | 4 s |
| signoff (`signoff run signoff/lna.toml`, whole) | 303 s |
| total | 9 min 43 s |

The run used 935 s of user time and 34 s of system time, 16.1 core-minutes in all, and its largest
process held 511 MB. The budget is 60 minutes on the machine CI runs on, with at most 50
core-minutes of simulation and 10 minutes of serial work. The run of commit 5194989 had taken
8.2 core-minutes; the mirrors added 66 PSP devices to every extracted simulation, and the
specification gained two corners and the project its own rows and the package testbench.

## Run at a953636

The same run on a fresh clone of a953636, after the sizing came to judge every row of its target,
passed with `SIGNOFF OPEN` in 15 min 36 s.

| stage | wall time |
|---|---|
| setup | 0 s |
| test | 426 s |
| sizing-smoke | 140 s |
| views | 1 s |
| layout | 5 s |
| signoff | 364 s |
| total | 15 min 36 s |

It used 1500 s of user time and 48 s of system time, 25.8 core-minutes in all, and its largest
process held 516 MB, within the budget above. Since ccd9847 the test stage gained the interrupted
sizing runs, the band testbench against a plain sweep, the P1dB bench at 2.45 GHz and the near-miss
target checked in ngspice; the time of each test was not taken. The sp testbench now runs a second
sweep over the band, which the signoff stage carries too.
