# CI times

The first measured column holds the wall times that `.ci/run` printed for a clean clone of commit b07d761, run with an empty HOME on 2026-12-21 under `taskset -c 0,1` on the 8-core machine, so that `nproc` and every parallel step saw two cores. It ended with exit 0 and SIGNOFF OPEN (only routed open). The budget column is the two-core plan for the whole library (the pixcount architecture, section Build and CI), 56 minutes against the 60-minute limit. The two columns after it are the same two-core setting on commit a1b1808, and b07d761 on all 8 cores, also with an empty HOME on a clean clone, which ended the same way. Earlier runs are in the history of this file.

| step | budget, 2 cores (min) | measured, 2 cores (s), b07d761 | measured, 2 cores (s), a1b1808 | measured, 8 cores (s), b07d761 |
|---|---|---|---|---|
| packages | 1 | 1 | 1 | 1 |
| C++ build and unit tests | 3 | 134 | 121 | 94 |
| z3, CP-SAT and pixenum agreement (INV_X1, NAND2_X1, MUX2_X1, STACK8 and the 18 suite cells without pixenum) | 3 | 90 | 82 | 87 |
| placement proof of TFFR_X1 | 4 | not built | not built | not built |
| generation of cells with routing (3 of the planned 12) | 5 | 0 | 1 | 1 |
| routing suite (18 cases of tests/cases/routing, pixgen and signoff drc, lvs and abutment) | 6 | 565 | 477 | 277 |
| extraction and characterisation (3 of the planned 12 cells) | 6 | 42 | 34 | 15 |
| interpolation check (INV_X1 and NAND2_X1 at tt and ss) | none | 61 | not built | 13 |
| block flow | 8 | not built | not built | not built |
| S/D study (26 compares of INV_X1, NAND2_X1, TAP and the shared-diffusion case) | 2 | 12 | 12 | 5 |
| pytest (with the tap row, junction, access and placement studies through the kit's DRC) | 6 | 414 | 330 | 257 |
| signoff run, with the faults drop_diffusion_sharing and nand2_cut_series_node | 12 | 188 | 173 | 160 |
| total | 56 | 1507 | 1231 | 910 |

The run of b07d761 is within the budget in every step but the routing suite, which took 565 s against 6 minutes. pixgen's code is the same as in a1b1808, and its times per case were 15 to 24% longer in this run (MUX2_X1 271.9 s against 235.9 s, EBUFN_X2 183.1 s against 149.9 s, DLHQ_X1 143.2 s against 120.3 s), so most of the rise from 477 s is the machine's. The last two cells do not route at all, because pixgen routes every placement it tries, also those that cannot route. signoff/pending keeps this under DR5.

## Changes since a1b1808

- The delay and slew tables are 8 x 9 instead of 7 x 7, and the characterisation step rose from 34 s to 42 s.
- The interpolation check is a new step, with no line in the plan's budget (see below).
- pytest rose from 330 s to 414 s, with 103 cases of the interpolation check among the 805 that passed, and the machine slower than in the run of a1b1808.

## Characterisation

In the b07d761 run the characteriser ran each cell on its own, with 18 ngspice runs of INV_X1 at 0.61 s per run, 66 of NAND2_X1 at 0.90 s and 2 of TAP, on two workers. Each run holds one slew row of an 8 x 9 table, that is nine transients of one grid point each. Most of each run is the 0.3 s that ngspice takes to load the kit's models, which is why a row shares one run. The plan's library needs about 3,400 grid points at two corners on 7 x 7 tables, which on 8 x 9 tables is about 5,000 points in about 560 runs, or about 4 minutes at these rates against the 6 in the budget. This is an estimate from three cells, and cells with more devices will take longer per transient.

## Interpolation check

The check printed 5112 points in 90 ngspice runs and 59.9 s on two workers. For each arc and side state it runs 15 slew rows (the 8 index slews and the 7 midpoints) against the characteriser's 8, with 10 or 19 loads each against 9. At this run's 1.3 s per run and worker, the combinational arcs of the plan's library would take about 10 minutes on two cores, which the 60-minute limit does not leave room for beside the plan's other lines. This is an estimate, and the check does not yet take sequential arcs. signoff/pending keeps it under DR5.

## S/D study

The S/D study step runs one KLayout process per layout, two at a time on two cores. In the a1b1808 run it printed 26 compares in 4 KLayout processes and 12 s in all. In the earlier run of 6d11e8d, TAP's process with one compare took 3.7 s and NAND2_X1's with 17 took 5.5 s, so loading the deck and extracting a layout take about 3.6 s and a compare about 0.1 s. The planned 256 variants of EBUFN_X2 and about 33 of TFFR_X1 would then add under a minute.
