# CI time

CI must finish within 60 minutes, and we keep the whole run under 45 minutes of wall time on 2 cores. .ci/run records the wall time of each step in build/ci/times.txt and prints it at the end. The table below comes from runs of `.ci/run` on clean clones with an empty HOME and the shared folder beside the clone, as CI has it, pinned to two cores with `taskset -c 0,1`. Other work ran on the machine at the same time and was not kept off those two cores, so the figures are an upper bound for a quiet 2-core machine. Commit c7f951c had the offset bench alone; commit 1b76cb9 adds the string cells, the prediction bench and two faults. Commit 16b852e has the re-timed sequence, whose ss_cold offset run also simulates the first-step slices extracted, and the rows of the column's first and last comparators. Commit 77dcdf2 has the shielded slice and comparator and the stage-2 loads.

| Step | What it runs | 2 cores (c7f951c) | 2 cores (1b76cb9) | 2 cores (16b852e) | 2 cores (77dcdf2) |
|---|---|---|---|---|---|
| install | pip install of the package | 5 s | 5 s | 9 s | 6 s |
| build | `make all`: sizing engine, eight leaf cells, the latch, comparator and bias in Magic, netlists, five capacitor arrays, fifteen slices, the test column and the three string cells | 27 s | 21 s | 19 s | 21 s |
| check | `make check`: unit tests, dummy-ring check, acquisition bench, then `signoff run signoff/adc8.toml` | 2006 s | 2193 s | 2170 s | 2286 s |
| total | | 2038 s | 2219 s | 2198 s | 2313 s |

The present design was timed on all eight cores of this machine, not on two. The clean-clone `.ci/run` of commit 2ef5a07, with an empty HOME and no other work on the machine, took 2591 s (43.2 minutes): install 5 s, build 26 s and check 2560 s. Inside signoff drc took 114 s, lvs and pex 84 s each, the spec group 807 s and the faults check 1721 s. The offset bench's nominal runs, each split into four searches that run at once, took 475 s (tt), 599 s (ss_cold), 506 s (ff_hot) and 490 s (ff_low), a Monte Carlo sample 33 to 145 s, and the prediction bench 242 to 260 s a corner. Before the split (commit 4f37af8), the ss_cold nominal run was one transient of 31 conversions with the extracted slices 4 and 12 in every one, and the clean-clone run took 3774 s with other simulations sharing the machine, of which 2484 s were the faults check. No run of the present design has been pinned to two cores, so the 2-core figures below are those of earlier designs and benches, and whether the present run stays inside 60 minutes on two cores is not known. The landed run of commit f29e222 took 2774 s in CI.

The run of commit 77dcdf2 takes 38.6 minutes, inside the 45-minute budget with 6 minutes to spare. That of commit 16b852e took 36.6 minutes and that of commit 1b76cb9 37.0 minutes. The machine was kept free of other work during the run of commit 77dcdf2. Commit fa83b42 ran while six simulations shared the other cores, and its spec group took 1454 s against 1114 s for 77dcdf2, so a loaded machine stretches the run by about a third. Before the prediction bench's string transient was cut from 25 to 12 of the engine's time constants, the same benches took 42.0 minutes (commit 122f609). The next bench will not fit beside these without making room.

Inside signoff on 2 cores at commit 1b76cb9, drc took 93 s and lvs and pex 211 s each over the 35 layouts. The spec group, the offset and prediction benches, took 1118 s, and the faults check 1043 s. At commit 16b852e drc took 76 s, lvs and pex 199 s each, the spec group 1087 s and the faults check 1053 s. At commit 77dcdf2 they took 84, 215, 215, 1114 and 1137 s.

| Run | Transients (77dcdf2) | One core, 1b76cb9 | One core, 16b852e | One core, 77dcdf2 |
|---|---|---|---|---|
| offset, tt, slices 1, 8 and 15 in three segments on the loaded string | 21 | 179 s | 140 s | 148 s |
| offset, ss_cold, the same and the first-step cases of slices 4 and 12 | 41 | 441 s | 517 s | 506 s |
| offset, ff_hot | 21 | 188 s | 150 s | 181 s |
| offset, ff_low (ff, 85 C, 1.62 V) | 21 | 157 s | 177 s | 155 s |
| offset, 40 Monte Carlo samples of the test column at tt | 40 x 13 to 15 | 737 s together | 688 s together | 716 s together |
| predict, each of tt, ss_cold, ff_hot and ff_low: 26 latch transients, an admittance run, six extractions, the load's AC run and the string's operating point and transient | about 30 | 67 to 73 s | 67 to 81 s | 78 to 81 s |

At commit 16b852e the offset runs take about 1670 s of single-core time and the prediction bench about 290 s. The ss_cold offset run is still the longest single job.

The faults check reruns the row that each fault names, in a patched copy of the project. feedback_released_together reruns offset_corners at the four corners (at commit 16b852e 152, 552, 153 and 143 s on one core). input_pair_l_halved rebuilds the comparator, the slices and the column with `make all` and reruns the offset row's 40 Monte Carlo samples (715 s). array_load_doubled reruns the prediction bench at the four corners (69 to 81 s each), and string_resistor_shorted rebuilds the string cells and reruns lvs. Together they take about 1800 s of single-core time, which is why the faults check is nearly as long as the spec group.
