# CI times

These are the wall times that `.ci/run` printed for a clean clone of commit 1bbeb08, run with an empty HOME on 2026-12-20. The 2-core column is the same script pinned to two cores with `taskset -c 0,1` on the 8-core machine, so `nproc` and every parallel step saw two cores. The budget is the 2-core plan for the whole library, 58 minutes against the 60-minute limit.

| step | budget, 2 cores (min) | measured, 2 cores (s) | measured, 8 cores (s) |
|---|---|---|---|
| packages | 3 | 7 | 6 |
| C++ build and unit tests | 4 | 47 | 31 |
| generation of cells (2 of the planned 12) | 4 | 0 | 0 |
| pytest (writers, template views, pixgen, tap row study, access study) | not in the plan | 138 | 75 |
| signoff run, no faults listed yet | 20 | 35 | 14 |
| pixenum and CP-SAT agreement | 2 | not built | not built |
| extraction and characterisation | 12 | not built | not built |
| block flow | 8 | not built | not built |
| S/D study | 5 | not built | not built |
| total | 58 | 227 | 126 |

Most of the pytest step is the two studies that run the kit's DRC, the tap row study (two runner calls on three row pairs) and the access study (two runner calls on 21 copies of INV_X1). Together they take about 2 minutes on two cores. The plan has no line for them, so they come out of its margin of 2 minutes. That margin is gone once every planned step is in CI, and the studies will then need a line of their own in the budget.
