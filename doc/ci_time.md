# CI time

CI must finish within 60 minutes, and we keep the whole run under 45 minutes of wall time on 2 cores. .ci/run records the wall time of each step in build/ci/times.txt and prints it at the end. The tables below come from `.ci/run` on a clean clone of commit 505c1cf with an empty HOME and the shared folder beside the clone, as CI has it, once on all 8 cores of this machine and once under `taskset -c 0,1`.

| Step | What it runs | 8 cores | 2 cores |
|---|---|---|---|
| install | pip install of the package | 5 s | 5 s |
| build | `make all`: sizing engine, five leaf cells in Magic, netlists, five capacitor arrays | 5 s | 5 s |
| check | `make check`: unit tests, dummy-ring check, then `signoff run signoff/adc8.toml` | 67 s | 152 s |
| total | | 77 s | 162 s |

Inside the check step the 182 unit tests take 8 s and the dummy-ring check under a second. Signoff's drc takes 5 to 6 s, lvs and pex 4 s each on 8 cores and 9 s each on 2, and the faults check 2 s for its one fault (dummy_ring_removed, which retiles the arrays and reruns the ring check). The spec group is the offset bench: 40 Monte Carlo runs of slice 8 at tt and one run of the three-slice test column at each corner. It took 55 s on 8 cores and 140 s on 2.

The capacitor arrays added about 1 s to the build and 3 s of drc, lvs and pex on 8 cores. At the previous timing (commit f5a622e) the check step took 136 s on 8 cores and 273 s on 2, almost all of it the offset bench, which has not changed since. This run does not show why the bench ran about twice as fast now; the budget is judged on the slower figures.
