# CI time

CI must finish within 60 minutes, and we keep the whole run under 45 minutes of wall time on 2 cores. .ci/run records the wall time of each step in build/ci/times.txt and prints it at the end. The tables below come from `.ci/run` on a clean clone of commit f5a622e with an empty HOME and the shared folder beside the clone, as CI has it, once on all 8 cores of this machine and once under `taskset -c 0,1`.

| Step | What it runs | 8 cores | 2 cores |
|---|---|---|---|
| install | pip install of the package | 10 s | 11 s |
| build | `make all`: sizing engine, five leaf cells in Magic, netlists | 8 s | 9 s |
| check | `make check`: unit tests, then `signoff run signoff/adc8.toml` | 136 s | 273 s |
| total | | 154 s | 293 s |

Inside the check step the unit tests take 13 to 15 s. Signoff's drc takes 8 s and lvs and pex 1 to 4 s each. The spec group is the offset bench: 40 Monte Carlo runs of slice 8 at tt, each 10 to 12 transients and 4 to 8 s, and one run of the three-slice test column at each corner, about 31 transients and 70 s with the careful integration settings. It took 121 s on 8 cores and 255 s on 2, about 8.5 CPU-minutes.
