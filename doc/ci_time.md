# CI time

CI must finish within 60 minutes, and we keep the whole run under 45 minutes of wall time on 2 cores. .ci/run records the wall time of each step in build/ci/times.txt and prints it at the end. The table below comes from two runs of `.ci/run` on clean clones of commit 0efa8df, each with an empty HOME and the shared folder beside the clone, as CI has it. They ran at the same time on this 8-core machine, one under `taskset -c 0,1` and one under `taskset -c 2-7`, started 50 s apart so that their package installs did not meet.

| Step | What it runs | 6 cores | 2 cores |
|---|---|---|---|
| install | pip install of the package | 6 s | 6 s |
| build | `make all`: sizing engine, eight leaf cells, the latch, comparator and bias in Magic, netlists, five capacitor arrays, fifteen slices and the test column | 33 s | 29 s |
| check | `make check`: unit tests, dummy-ring check, acquisition bench, then `signoff run signoff/adc8.toml` | 1195 s | 2077 s |
| total | | 1234 s | 2112 s |

The 2-core run takes 35.2 minutes, inside the 45-minute budget with about 10 minutes to spare. The next bench will not fit beside it without making room.

Inside signoff on 2 cores, drc took 79 s and lvs and pex 166 s each over the 32 layouts. The spec group, which is the offset bench on the extracted test column, took 976 s, and the faults check 1061 s. On 6 cores these were 82, 56, 572 and 587 s.

| Offset run, extracted test column | Transients | Time on one core (2-core run) |
|---|---|---|
| tt, slices 1, 8 and 15 in three segments on the loaded string | 24 | 169 s |
| ss_cold, the same and the first-step cases of slices 4 and 12 | 33 | 421 s |
| ff_hot | 24 | 192 s |
| ff_low (ff, 85 C, 1.62 V) | 24 | 187 s |
| 40 Monte Carlo samples of the test column at tt | 40 x 14 or 15 | 709 s together |

That is about 1680 s of single-core time, against about 1180 s on the schematic at commit e40225f; each transient on the extracted column takes about 1.4 to 2 times as long. The ss_cold run is still the longest single job.

The faults check reruns the row that each fault names, in a patched copy of the project. feedback_released_together reruns offset_corners at the four corners (183, 473, 211 and 185 s on one core in the 2-core run). input_pair_l_halved rebuilds the comparator, the slices and the column with `make all` and reruns the offset row's 40 Monte Carlo samples (743 s on one core). Together they take about 1800 s of single-core time, which is why the faults check is as long as the spec group.
