# CI times

The first measured column holds the wall times that `.ci/run` printed for a clean clone of commit a1b1808, run with an empty HOME on 2026-12-21 under `taskset -c 0,1` on the 8-core machine, so that `nproc` and every parallel step saw two cores. It ended with exit 0 and SIGNOFF OPEN (only routed open). The budget column is the two-core plan for the whole library (the pixcount architecture, section Build and CI), 56 minutes against the 60-minute limit. The two columns after it are earlier runs of the program of commit a7340f6: commit bf77664 under the same two-core setting, and a7340f6 itself on all 8 cores. Earlier runs are in the history of this file.

| step | budget, 2 cores (min) | measured, 2 cores (s), a1b1808 | measured, 2 cores (s), bf77664 | measured, 8 cores (s), a7340f6 |
|---|---|---|---|---|
| packages | 1 | 1 | 1 | 1 |
| C++ build and unit tests | 3 | 121 | 106 | 73 |
| z3, CP-SAT and pixenum agreement (INV_X1, NAND2_X1, MUX2_X1, STACK8 and the 18 suite cells without pixenum) | 3 | 82 | 103 | 106 |
| placement proof of TFFR_X1 | 4 | not built | not built | not built |
| generation of cells with routing (3 of the planned 12) | 5 | 1 | 2 | 1 |
| routing suite (18 cases of tests/cases/routing, pixgen and signoff drc, lvs and abutment) | 6 | 477 | 521 | 292 |
| extraction and characterisation (3 of the planned 12 cells) | 6 | 34 | 36 | 11 |
| block flow | 8 | not built | not built | not built |
| S/D study (26 compares of INV_X1, NAND2_X1, TAP and the shared-diffusion case) | 2 | 12 | 14 | 7 |
| pytest (with the tap row, junction, access and placement studies through the kit's DRC) | 6 | 330 | 570 | 479 |
| signoff run, with the faults drop_diffusion_sharing and nand2_cut_series_node | 12 | 173 | 335 | 277 |
| total | 56 | 1231 | 1688 | 1247 |

The run of a1b1808 is within the budget in every step but one. The routing suite took 477 s against 6 minutes, 446 s of it in pixgen on two workers. MUX2_X1 (235.9 s), EBUFN_X2 (149.9 s) and DLHQ_X1 (120.3 s) take most of it, and the last two do not route at all, because pixgen routes every placement it tries, also those that cannot route. signoff/pending keeps this under DR5.

## Changes since bf77664

- The placement study takes the routed MUX2_X1 from the routing suite's run, with a record of the sha256 of pixgen, the template and the case files, instead of routing it again. The pytest step fell from 570 s to 330 s, with the junction study (one layout of 130 row pairs, two runner calls) added.
- The agreement step solves MUX2_X1 once, where the suite named the same cell a second time, and fell from 103 s to 82 s.
- Every C++ compile goes through ccache, with its cache in build/ccache, which signoff's copy of the project carries. In the fault builds of this run 16 of 18 and 14 of 16 compiles hit, and the two that miss are the patched file and src/source_dir.cpp, which holds the path of the copy. The faults took 150 s of the signoff step, against 310 s in the run of bf77664.
- The C++ step rose from 106 s to 121 s, with 28 more unit cases for the input checks of pixgen and the first fill of the compiler cache.

## Characterisation

In the a1b1808 run the characteriser ran each cell on its own, with 16 ngspice runs of INV_X1 at 0.58 s per run, 58 of NAND2_X1 at 0.78 s and 2 of TAP, on two workers. Each run holds one slew row of a 7 x 7 table, that is seven transients of one grid point each, so a grid point costs about 0.1 s. Most of each run is the 0.3 s that ngspice takes to load the kit's models, which is why a row shares one run. The plan's library needs about 3,400 grid points at two corners, or about 490 runs, which at these rates is about 3 minutes against the 6 in the budget. This is an estimate from three cells, and cells with more devices will take longer per transient.

## S/D study

The S/D study step runs one KLayout process per layout, two at a time on two cores. In the a1b1808 run it printed 26 compares in 4 KLayout processes and 12 s in all. In the earlier run of 6d11e8d, TAP's process with one compare took 3.7 s and NAND2_X1's with 17 took 5.5 s, so loading the deck and extracting a layout take about 3.6 s and a compare about 0.1 s. The planned 256 variants of EBUFN_X2 and about 33 of TFFR_X1 would then add under a minute.
