# CI on two cores

`.ci/run` was run once in a fresh clone of commit 5194989 with an empty HOME, bound to two cores by
`taskset -c 0,1` and timed by GNU time. It passed, with the verdict `SIGNOFF OPEN`.

| stage | wall time |
|---|---|
| setup | 0 s |
| test (`make test`, venv and packages from PyPI included) | 55 s |
| sizing-smoke (hand step and 8 ngspice trials, 2 workers) | 46 s |
| views (xschem netlist and benches, compared with the committed ones) | 0 s |
| layout (klayout.db generator) | 3 s |
| signoff (`signoff run signoff/lna.toml`, whole) | 199 s |
| total | 5 min 2 s |

The run used 476 s of user time and 19 s of system time, 8.2 core-minutes in all, and its largest
process held 467 MB. The budget is 60 minutes on the machine CI runs on, with at most 50
core-minutes of simulation and 10 minutes of serial work.
