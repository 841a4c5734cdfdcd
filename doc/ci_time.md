# CI time

CI must finish within 60 minutes, and we keep the whole run under 45 minutes of wall time on 2 cores. .ci/run records the wall time of each step in build/ci/times.txt and prints it at the end. The table below comes from two runs of `.ci/run` on clean clones of commit e40225f, each with an empty HOME and the shared folder beside the clone, as CI has it. They ran at the same time on this 8-core machine, one under `taskset -c 0,1` and one under `taskset -c 2-7`, started 45 s apart so that their package installs did not meet (two installs of the same package at once broke one of them in an earlier attempt).

| Step | What it runs | 6 cores | 2 cores |
|---|---|---|---|
| install | pip install of the package | 5 s | 8 s |
| build | `make all`: sizing engine, eight leaf cells in Magic, netlists, five capacitor arrays | 17 s | 33 s |
| check | `make check`: unit tests, dummy-ring check, acquisition bench, then `signoff run signoff/adc8.toml` | 394 s | 695 s |
| total | | 416 s | 736 s |

The 2-core run takes 12.3 minutes, about a quarter of the 45-minute budget.

Inside the check step the 243 unit tests take 20 to 26 s, the dummy-ring check under a second and the acquisition bench (ten short transients, `make memory`) 3.5 s on 6 cores when run alone. Signoff's drc, lvs and pex took 31 to 39 s each on 2 cores and the faults check 2 s. The spec group is the offset bench, 365 s on 6 cores and 651 s on 2:

| Offset run | Transients | Time on one core (2-core run) |
|---|---|---|
| tt, slices 1, 8 and 15 in three segments on the loaded string | 21 | 123 s |
| ss_cold, the same and the first-step cases of slices 4 and 12 | 32 | 271 s |
| ff_hot | 24 | 131 s |
| ff_low (ff, 85 C, 1.62 V) | 23 | 124 s |
| 40 Monte Carlo samples of the test column at tt | 40 x about 20 | 528 s together |

That is about 1180 s of single-core time, where the bench took about 280 s (140 s on 2 cores) at commit 505c1cf, with 40 Monte Carlo samples of slice 8 alone and one run of the test column per corner, the latch bisected after the low first step only. The ss_cold run is the longest single job, so beyond about five cores the spec group takes no less than its 270 s.
