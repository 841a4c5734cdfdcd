# CI time

CI must finish within 60 minutes, and we keep the whole run under 45 minutes of wall time on 2 cores. .ci/run records the wall time of each step in build/ci/times.txt and prints it at the end. The table below comes from a run of `.ci/run` on a clean clone of commit c7f951c with an empty HOME and the shared folder beside the clone, as CI has it, pinned to two cores with `taskset -c 0,1`. Other work ran on the machine at the same time and was not kept off those two cores, so the figures are an upper bound for a quiet 2-core machine. The 6-core column is the earlier run at commit 0efa8df, kept for comparison.

| Step | What it runs | 6 cores (0efa8df) | 2 cores (c7f951c) |
|---|---|---|---|
| install | pip install of the package | 6 s | 5 s |
| build | `make all`: sizing engine, eight leaf cells, the latch, comparator and bias in Magic, netlists, five capacitor arrays, fifteen slices and the test column | 33 s | 27 s |
| check | `make check`: unit tests, dummy-ring check, acquisition bench, then `signoff run signoff/adc8.toml` | 1195 s | 2006 s |
| total | | 1234 s | 2038 s |

The 2-core run takes 34.0 minutes, inside the 45-minute budget with 11 minutes to spare.

Inside signoff on 2 cores, drc took 123 s and lvs and pex 243 s each over the 32 layouts. The spec group, which is the offset bench on the extracted test column, took 1026 s, and the faults check 932 s.

| Offset run, extracted test column | Transients | Time on one core (2-core run) |
|---|---|---|
| tt, slices 1, 8 and 15 in three segments on the loaded string | 21 | 169 s |
| ss_cold, the same and the first-step cases of slices 4 and 12 | 33 | 472 s |
| ff_hot | 24 | 229 s |
| ff_low (ff, 85 C, 1.62 V) | 21 | 168 s |
| 40 Monte Carlo samples of the test column at tt | 40 x 13 to 15 | 740 s together |

That is about 1780 s of single-core time, against about 1180 s on the schematic at commit e40225f; each transient on the extracted column takes about 1.4 to 2 times as long. The ss_cold run is still the longest single job.

The faults check reruns the row that each fault names, in a patched copy of the project. feedback_released_together reruns offset_corners at the four corners (170, 447, 169 and 139 s on one core in the 2-core run). input_pair_l_halved rebuilds the comparator, the slices and the column with `make all` and reruns the offset row's 40 Monte Carlo samples (744 s on one core). Together they take about 1700 s of single-core time, which is why the faults check is nearly as long as the spec group.
