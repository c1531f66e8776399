# CI benchmark

`.ci/run` on clean clones, empty HOME, 2 cores each (taskset), side by side on disjoint cores; machine: 8 x AMD EPYC.  Written by `make bench-ci`.

**9256814 / b1dc034 = 0.93** (3390 s / 3640 s)

| run | commit | exit | total |
|---|---|---:|---:|
| base | b1dc034 | 2 | 3640 s |
| head | 9256814 | 0 | 3390 s |

| step | base (s) | head (s) |
|---|---:|---:|
| venvs | 79 | 77 |
| netlist | 25 | 26 |
| gds | 5 | 6 |
| drc | 359 | 127 |
| lvs | 58 | 65 |
| pex | 125 | 130 |
| sim | 114 | 115 |
| mono | 51 | 54 |
| xor | 0 | 0 |
| views-check | 1 | 1 |
| liberty-check | 2823 | 2211 |
| unit | - | 309 |
| block | - | 58 |
| mixblock | - | 35 |
| kit-compare | - | 169 |
| report | - | 7 |
