# CI time

CI must finish within 60 minutes, and we keep the whole run under 45 minutes of wall time on 2 cores. .ci/run records the wall time of each step in build/ci/times.txt and prints it at the end. The tables below come from `.ci/run` on a clean clone of commit 2fcdb0a with an empty HOME, once on all 8 cores of this machine and once under `taskset -c 0,1`.

| Step | What it runs | 8 cores | 2 cores |
|---|---|---|---|
| install | pip install of the package | 8 s | 12 s |
| build | `make all`: five leaf cells in Magic | 4 s | 5 s |
| check | `make check`: unit tests, then `signoff run signoff/adc8.toml` | 13 s | 15 s |
| total | | 25 s | 32 s |

Inside the check step the unit tests take about 5 s. Signoff's drc takes 6 s (8 s on 2 cores), and lvs and pex 1 s each (3 s on 2 cores). No bench runs yet, so the spec rows cost nothing.
