# CI time

CI must finish within 60 minutes, and we keep the whole run under 45 minutes of wall time on 2 cores. .ci/run records the wall time of each step in build/ci/times.txt and prints it at the end. The tables below come from `.ci/run` on a clean clone of commit 654193d with an empty HOME, once on all 8 cores of this machine and once under `taskset -c 0,1` with the shared folder beside the clone, as CI has it.

| Step | What it runs | 8 cores | 2 cores |
|---|---|---|---|
| install | pip install of the package | 8 s | 7 s |
| build | `make all`: sizing engine, five leaf cells in Magic, netlists | 7 s | 6 s |
| check | `make check`: unit tests, then `signoff run signoff/adc8.toml` | 119 s | 233 s |
| total | | 134 s | 246 s |

Inside the check step the unit tests take 9 to 11 s. Signoff's drc takes 7 to 8 s and lvs and pex 1 to 3 s each. The spec group is the offset bench: 40 Monte Carlo runs of slice 8 at tt, each 10 to 12 transients and 5 to 9 s, and one run of the three-slice test column at each corner, about 30 transients and 55 to 80 s with the careful integration settings. It took 105 s on 8 cores and 223 s on 2, about 7.5 CPU-minutes.
