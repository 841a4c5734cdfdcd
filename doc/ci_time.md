# CI time

CI must finish within 60 minutes, and we keep the whole run under 45 minutes of wall time on 2 cores. .ci/run records the wall time of each step in build/ci/times.txt and prints it at the end. The table below comes from runs of `.ci/run` on clean clones with an empty HOME and the shared folder beside the clone, as CI has it, pinned to two cores with `taskset -c 0,1`. Other work ran on the machine at the same time and was not kept off those two cores, so the figures are an upper bound for a quiet 2-core machine. Commit c7f951c had the offset bench alone; commit 1b76cb9 adds the string cells, the prediction bench and two faults.

| Step | What it runs | 2 cores (c7f951c) | 2 cores (1b76cb9) |
|---|---|---|---|
| install | pip install of the package | 5 s | 5 s |
| build | `make all`: sizing engine, eight leaf cells, the latch, comparator and bias in Magic, netlists, five capacitor arrays, fifteen slices, the test column and the three string cells | 27 s | 21 s |
| check | `make check`: unit tests, dummy-ring check, acquisition bench, then `signoff run signoff/adc8.toml` | 2006 s | 2193 s |
| total | | 2038 s | 2219 s |

The run of commit 1b76cb9 takes 37.0 minutes, inside the 45-minute budget with 8 minutes to spare. Before the prediction bench's string transient was cut from 25 to 12 of the engine's time constants, the same benches took 42.0 minutes (commit 122f609). The next bench will not fit beside these without making room.

Inside signoff on 2 cores at commit 1b76cb9, drc took 93 s and lvs and pex 211 s each over the 35 layouts. The spec group, the offset and prediction benches, took 1118 s, and the faults check 1043 s.

| Run, 2-core run of commit 1b76cb9 | Transients | Time on one core |
|---|---|---|
| offset, tt, slices 1, 8 and 15 in three segments on the loaded string | 21 | 179 s |
| offset, ss_cold, the same and the first-step cases of slices 4 and 12 | 32 | 441 s |
| offset, ff_hot | 24 | 188 s |
| offset, ff_low (ff, 85 C, 1.62 V) | 21 | 157 s |
| offset, 40 Monte Carlo samples of the test column at tt | 40 x 13 to 15 | 737 s together |
| predict, each of tt, ss_cold, ff_hot and ff_low: 26 latch transients, an admittance run, six extractions, the load's AC run and the string's operating point and transient | about 30 | 67 to 73 s |

The offset runs take about 1700 s of single-core time and the prediction bench about 280 s. The ss_cold offset run is still the longest single job.

The faults check reruns the row that each fault names, in a patched copy of the project. feedback_released_together reruns offset_corners at the four corners (152, 356, 153 and 148 s on one core). input_pair_l_halved rebuilds the comparator, the slices and the column with `make all` and reruns the offset row's 40 Monte Carlo samples (679 s). array_load_doubled reruns the prediction bench at the four corners (69 to 81 s each), and string_resistor_shorted rebuilds the string cells and reruns lvs. Together they take about 1800 s of single-core time, which is why the faults check is nearly as long as the spec group.
