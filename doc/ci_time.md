# CI time

CI must finish within 60 minutes, and we keep the whole run under 45 minutes of wall time on 2 cores. .ci/run records the wall time of each step in build/ci/times.txt and prints it at the end. The table below comes from two runs of `.ci/run` on clean clones of commit 5b95ac8, each with an empty HOME and the shared folder beside the clone, as CI has it. They ran at the same time on this 8-core machine, one under `taskset -c 0,1` and one under `taskset -c 2-4`, while three cross-check runs of the offset bench used cores 5 to 7.

| Step | What it runs | 3 cores | 2 cores |
|---|---|---|---|
| install | pip install of the package | 6 s | 6 s |
| build | `make all`: sizing engine, eight leaf cells in Magic, netlists, five capacitor arrays | 16 s | 17 s |
| check | `make check`: unit tests, dummy-ring check, then `signoff run signoff/adc8.toml` | 448 s | 668 s |
| total | | 470 s | 691 s |

The 2-core run takes 11.5 minutes, a quarter of the 45-minute budget.

Inside the check step the 229 unit tests take 18 s and the dummy-ring check under a second. Signoff's drc, lvs and pex took 20 to 34 s each on 2 cores and the faults check 2 s. The spec group is the offset bench, 426 s on 3 cores and 646 s on 2:

| Offset run | Transients | Time on one core (2-core run) |
|---|---|---|
| tt, slices 1, 8 and 15 in three segments on the loaded string | 24 | 127 s |
| ss_cold, the same and the first-step cases of slices 4 and 12 | 32 | 251 s |
| ff_hot | 24 | 124 s |
| ff_low (ff, 85 C, 1.62 V) | 23 | 138 s |
| 40 Monte Carlo samples of the test column at tt | 40 x about 20 | 502 s together, 13 to 23 s each |

That is about 1140 s of single-core time, where the bench took about 280 s (140 s on 2 cores) at commit 505c1cf (40 Monte Carlo samples of slice 8 alone and one run of the test column per corner, with the latch bisected after the low first step only). The ss_cold run is the longest single job, so beyond about five cores the spec group takes no less than its 250 s.
