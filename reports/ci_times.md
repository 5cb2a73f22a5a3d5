# CI times

These are the wall times that `.ci/run` printed for a clean clone of commit 06518b2, run with an empty HOME on 2026-12-20. The 2-core column is the same run pinned to two cores with `taskset -c 0,1` on the 8-core machine, so `nproc` and every parallel step saw two cores. The budget is the 2-core plan for the whole library, 58 minutes against the 60-minute limit.

| step | budget, 2 cores (min) | measured, 2 cores (s) | measured, 8 cores (s) |
|---|---|---|---|
| packages | 3 | 6 | 5 |
| C++ build and unit tests | 4 | 33 | 30 |
| generation of cells (2 of the planned 12) | 4 | 1 | 0 |
| pytest (writers, template views, pixgen, tap row study) | not in the plan | 211 | 81 |
| signoff run, no faults listed yet | 20 | 31 | 15 |
| pixenum and CP-SAT agreement | 2 | not built | not built |
| extraction and characterisation | 12 | not built | not built |
| block flow | 8 | not built | not built |
| S/D study | 5 | not built | not built |
| total | 58 | 282 | 131 |

Most of the pytest step is the tap row study, which runs the kit's DRC on three pairs of rows (six runner calls at once). On two cores it takes about 3 of the 3.5 minutes. The plan has no line for it, so it has to come out of the margin of 2 minutes, or the study has to be trimmed once the characterisation and the block are in CI.
