# CI times

These are the wall times that `.ci/run` printed for clean clones run with an empty HOME on 2026-12-20. The 8-core column is commit 9e952af. The 2-core column is commit fecbcb1, which differs from it only in a Makefile dependency of the pytest step, run with `taskset -c 0,1` on the 8-core machine so that `nproc` and every parallel step saw two cores. A short pytest run of the characteriser's tests overlapped the 2-core run for about 15 s. The budget is the 2-core plan for the whole library, 58 minutes against the 60-minute limit.

| step | budget, 2 cores (min) | measured, 2 cores (s) | measured, 8 cores (s) |
|---|---|---|---|
| packages | 3 | 6 | 5 |
| C++ build and unit tests | 4 | 40 | 29 |
| generation of cells (2 of the planned 12) | 4 | 0 | 0 |
| extraction and characterisation (2 of the planned 12 cells) | 12 | 10 | 5 |
| pytest (writers, template views, pixgen, characteriser, tap row study, access study) | not in the plan | 118 | 87 |
| signoff run, no faults listed yet | 20 | 23 | 11 |
| pixenum and CP-SAT agreement | 2 | not built | not built |
| block flow | 8 | not built | not built |
| S/D study | 5 | not built | not built |
| total | 58 | 197 | 137 |

## Characterisation

The characteriser printed 18 ngspice runs at 0.71 s per run on two workers (7.1 s in all), and 0.67 s per run on eight. Each run holds one slew row of a 7 x 7 table, that is seven transients of one grid point each, so a grid point costs about 0.10 s. The plan budgeted 0.4 s per grid point. Most of each run is the 0.3 s that ngspice takes to load the kit's models, which is why a row shares one run.

The plan's library needs about 3,400 grid points at two corners, or about 490 runs. At the measured 0.71 s per run on two workers that is about 3 minutes against the 12 in the budget. This is an estimate from INV_X1 alone, and cells with more devices will take longer per transient.

## Studies in pytest

Most of the pytest step is the two studies that run the kit's DRC, the tap row study (two runner calls on three row pairs) and the access study (two runner calls on 21 copies of INV_X1). Together they took about 2 minutes on two cores in the run of commit 1bbeb08. The plan has no line for them, so they come out of its margin of 2 minutes. That margin is gone once every planned step is in CI, and the studies will then need a line of their own in the budget.
