# CI times

The first measured column holds the wall times that `.ci/run` printed for a clean clone of commit bf77664, run with an empty HOME on 2026-12-21 under `taskset -c 0,1` on the 8-core machine, so that `nproc` and every parallel step saw two cores. It ended with exit 0 and SIGNOFF OPEN (only routed open), and its faults took 310 s of the signoff step. The program is that of a7340f6, whose run on all 8 cores is the next column. It ended with exit 0 and SIGNOFF OPEN (only routed open), and its faults took 266 s of the signoff step. Its routing suite tries up to 3 sites past the least width, and its placement study routes MUX2_X1 (about 4 minutes of the pytest step). The third column holds the wall times of a clean clone of commit 9942517, run with an empty HOME on 2026-12-21 under `taskset -c 0,1` on the 8-core machine, so that `nproc` and every parallel step saw two cores. It ended with exit 0 and SIGNOFF OPEN (only routed open), and its faults took 274 s of the signoff step. The fourth holds the same kind of run of commit 684e207 on all 8 cores. It ended with exit 0 and SIGNOFF OPEN (only routed open). Its agreement step also solves the 18 cells of the routing suite with z3 and CP-SAT, and so does the agreement that the fault drop_diffusion_sharing runs in its copy, which took the faults to 269 s of the signoff step. The fifth holds the times of a clean clone of commit 6d11e8d, run with an empty HOME on 2026-12-20 under `taskset -c 0,1` on the 8-core machine, so that `nproc` and every parallel step saw two cores. It ended with exit 0 and SIGNOFF OPEN (only routed open). The next column is the same kind of run of commit b2ba068, before pixcmp and the S/D study, then one of commit b094ad5, before the router and CP-SAT, and the last 8-core column is the earlier run of commit 9e952af, before pixenum, NAND2_X1 and the faults. The budget is the 2-core plan for the whole library, 58 minutes against the 60-minute limit.

| step | budget, 2 cores (min) | measured, 2 cores (s), bf77664 | measured, 8 cores (s), a7340f6 | measured, 2 cores (s), 9942517 | measured, 8 cores (s), 684e207 | measured, 2 cores (s), 6d11e8d | measured, 2 cores (s), b2ba068 | measured, 2 cores (s), b094ad5 | measured, 8 cores (s), 9e952af |
|---|---|---|---|---|---|---|---|---|---|
| packages | 3 | 1 | 1 | 1 | 1 | 5 | 5 | 5 | 5 |
| C++ build and unit tests | 4 | 106 | 73 | 73 | 28 | 65 | 60 | 49 | 29 |
| z3, CP-SAT and pixenum agreement (INV_X1, NAND2_X1, MUX2_X1, and since 684e207 STACK8 and the 18 suite cells without pixenum) | 2 | 103 | 106 | 100 | 89 | 14 | 15 | 10 (no CP-SAT) | not built |
| generation of cells with routing (3 of the planned 12) | 4 | 2 | 1 | 2 | 1 | 2 | 2 | 1 | 0 |
| routing suite (18 cases of tests/cases/routing, pixgen and signoff drc, lvs and abutment) | not in the plan | 521 | 292 | 321 | 129 | not built | not built | not built | not built |
| extraction and characterisation (3 of the planned 12 cells) | 12 | 36 | 11 | 31 | 15 | 29 | 42 | 41 | 5 |
| S/D study (26 compares of INV_X1, NAND2_X1, TAP and the shared-diffusion case) | 5 | 14 | 7 | 11 | 10 | 12 | not built | not built | not built |
| pytest (writers, template views, pixgen, pixcmp, characteriser, agreement and CP-SAT checks, access counts, S/D study checks, tap row, access and placement studies) | not in the plan | 570 | 479 | 268 | 212 | 302 | 282 | 261 | 87 |
| signoff run, with the faults drop_diffusion_sharing and nand2_cut_series_node (310 s of it in bf77664, 266 s in a7340f6, 274 s in 9942517, 269 s in 684e207, 107 s in 6d11e8d, 159 s in b2ba068) | 20 | 335 | 277 | 294 | 279 | 133 | 186 | 180 | 11 |
| block flow | 8 | not built | not built | not built | not built | not built | not built | not built | not built |
| total | 58 | 1688 | 1247 | 1101 | 764 | 562 | 592 | 547 | 137 |

In the agreement step of the 6d11e8d run, z3 took 9.8 s to prove the 9 sites of MUX2_X1, CP-SAT 2.5 s (deterministic time 0.79, OPTIMAL) and pixenum 0.07 s for 239 orders. The faults step builds pixgen three times in fresh CMake folders, once for the clean copy that the agreement command also runs on and once for each patch, so most of its 107 s is compiling on two cores. Routing INV_X1 and NAND2_X1 over all their placements adds under a second to the generation step.

## Characterisation

In the 6d11e8d run the characteriser printed 76 ngspice runs at 0.65 s per run on two workers (26.3 s in all) for INV_X1, NAND2_X1 and TAP, against 0.95 s per run in the b2ba068 run. NAND2_X1 runs each input in both states of the other input, including the states that switch no output. The earlier run of INV_X1 alone printed 18 ngspice runs at 0.71 s per run on two workers (7.1 s in all), and 0.67 s per run on eight. Each run holds one slew row of a 7 x 7 table, that is seven transients of one grid point each, so a grid point costs about 0.10 s. The plan budgeted 0.4 s per grid point. Most of each run is the 0.3 s that ngspice takes to load the kit's models, which is why a row shares one run.

The plan's library needs about 3,400 grid points at two corners, or about 490 runs. At the measured 0.71 s per run on two workers that is about 3 minutes against the 12 in the budget. This is an estimate from INV_X1 alone, and cells with more devices will take longer per transient.

## Studies in pytest

Most of the pytest step is the three studies that run the kit's DRC, the tap row study (two runner calls on three row pairs), the access study (two runner calls on 21 copies of INV_X1) and the placement study (one runner call on four rows, after z3 draws the placement of MUX2_X1). The first two took about 2 minutes on two cores in the run of commit 1bbeb08, and the whole pytest step took 302 s in the run of 6d11e8d, The three new test files of the S/D study, its generator and pixcmp (three KLayout runs of the kit's LVS deck and two of run_lvs.py among them) took 23 s on eight cores in a local run before that commit. The plan has no line for the studies, so they come out of its margin of 2 minutes. That margin is gone once every planned step is in CI, and the studies will then need a line of their own in the budget.

## S/D study

The S/D study step runs one KLayout process per layout, two at a time on two cores. In the 6d11e8d run the study printed 26 compares in 4 KLayout processes and 10 s in all, with 4.3 s for INV_X1 (6 compares), 5.5 s for NAND2_X1 (17), 3.7 s for TAP (1) and 4.3 s for the shared-diffusion case (2). TAP's process, with one compare, took 3.7 s and NAND2_X1's, with 17, took 5.5 s, so loading the deck and extracting a layout take about 3.6 s and a compare about 0.1 s, well below the 2.5 s per compare that the plan assumed for a run of run_lvs.py each. The planned 256 variants of EBUFN_X2 and about 33 of TFFR_X1 would then add under a minute.

## Routing suite

In the 684e207 run the routing suite step spent 111.8 s running pixgen on its 18 cases on 8 workers and 16.5 s in signoff's drc, lvs and abutment on the 11 that routed. MUX2_X1 (95.5 s), EBUFN_X2 (90.9 s), HITLATCH_X1 (66.4 s) and DLHQ_X1 (65.6 s), none of which routes, take most of it, because pixgen routes up to 64 placements at each of three widths before it gives up. In the two-core run of 9942517 the same step took 321 s, 288.0 s of pixgen on 2 workers and 31.6 s of signoff, with the same verdicts for every case. The plan has no line for it.

Commit 0332490 routes every placement that fails a second time, with the pads free to sit beside signal straps. In its clean-clone CI run on 8 cores the routing suite step took 194 s (174.5 s of pixgen, 18.0 s of signoff), the C++ step 85 s with the unit case Layout.HitLatchRoutesAtItsLeastWidth (49 s alone), and the whole run 1017 s with exit 0 and SIGNOFF OPEN (only routed open). It was not run on two cores.

Commit a7340f6 tries up to 3 sites past the least width (placer.extra_sites), with the columns spread and series nets kept first there. In its clean-clone CI run on 8 cores the routing suite step took 292 s (267.8 s of pixgen, 22.6 s of signoff on the 16 cases that route). MUX2_X1 (247.1 s), EBUFN_X2 (180.7 s) and DLHQ_X1 (146.6 s) take most of it. The placement study now routes MUX2_X1 itself, which took the pytest step from 280 s in the run of 34e357b to 479 s. In the two-core run of bf77664 the same step took 521 s (481.7 s of pixgen on 2 workers, 37.4 s of signoff), with the same verdicts for every case, and the pytest step 570 s. That run took 1688 s in all, 28 minutes of the 60-minute limit, with the block flow and nine of the twelve planned cells still to come.
