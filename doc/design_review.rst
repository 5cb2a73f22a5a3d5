Design review
=============

The rows DR1 to DR11 are the findings of the design review of the plan (the pixcount architecture), which worked concrete cases through it before any design work. Each finding was checked against the layout rules, the kit's files or the help of ``signoff`` before the plan was changed, and the table keeps the result. Row R2-1 is a case from a second reading of the plan, on the tap rule. Rows R3-1 and R3-2 came from running the generator on gates it was not built for. Rows R4-4 and R4-5 came from running main at commit a4f33c7 as a new user would, with the routing suite and nine gates the generator had not seen.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - DR1
     - A tapless cell alone in the kit's LVS deck leaves NWell and substrate on unnamed nets while the reference ties them to VDD and VSS. Every S/D variant fails, and the PMOS-on-VSS variant fails for the bulk rather than its source, while run_lvs.py exits 1 for a mismatch and a bad input alike.
     - high
     - The study places the cell between two TAP cells and needs the unflipped reference to match in the same run. The expected failure counts only when the compare report names the PMOS source net, and the exit code alone is never read as a verdict.
     - S/D study on INV_X1, NAND2_X1 and TAP, each between two TAP cells (make sd-study, a CI step, results in the S/D study report). In the two-core CI run of commit 6d11e8d the references and all 20 orientations of INV_X1 and NAND2_X1 match in one KLayout process per layout, each PMOS-on-VSS variant is a mismatch whose report names VDD and VSS, and a garbled INV_X1 variant is an error. run_lvs.py exits 0 on the PMOS-on-VSS variant (a test of the study runs it), so the study reads the report and the log only. TAP's one variant cannot be judged, because the deck extracts an empty netlist from a layout without devices, and it is a listed miss.
     - closed, TAP listed
   * - DR2
     - With about 24 devices, TFFR_X1 has 2^24 (16.8 million) S/D variants, about 485 days of kit LVS at 2.5 s each.
     - high
     - CI runs the full sets of INV_X1 (4), NAND2_X1 (16), EBUFN_X2 (256) and TAP (1). For TFFR_X1 it runs the reference, every single flip and a strength-2 covering array (about 33), and the full set is listed in signoff/pending.
     - S/D study for TFFR_X1, and its row in signoff/pending. The study runs the full sets of INV_X1, NAND2_X1 and TAP now, in 3.7 to 5.5 s of KLayout per layout in the two-core CI run of commit 6d11e8d.
     - open until EBUFN_X2 and TFFR_X1 are drawn
   * - DR3
     - The width model charged 0.31 um between uncontacted gates, but every gate carries a 0.30 um pad on the single contact row, so two different gates need 0.48 um. The solvers and the enumerator shared the rule and would agree on a width that cannot be drawn (EBUFN_X2, MUX2_X1).
     - high
     - Every width function places each gate pad, and 0.31 um holds only between two gates of one net. The minimum placements of INV_X1, NAND2_X1 and MUX2_X1 are drawn at the model's width and must pass the kit's DRC.
     - src/tests/test_place.cpp puts three gates in series through the z3 model: two of one net beside a third of another net are taken at 0.31 plus 0.48 um and refused one grid step closer, and three of one net, which the pitch rules would allow at 0.62 um, are refused below 0.79 um. tests/test_placement_drc.py runs the kit's DRC on INV_X1 and NAND2_X1 as drawn at their least width and on MUX2_X1 as pixgen routes it at the least width that routes, 12 sites against its least of 9 (all three clean), and on the first placement of MUX2_X1 at 9 sites unrouted, which must break M1.d alone, on gate-contact covers that no routing joins. Past the least width the placements spread their columns and keep series nets in one diffusion first (placement note, section on drawing). At 10 and 11 sites no placement of MUX2_X1 routes, in a local run of 256 placements each.
     - closed
   * - DR4
     - Enumerating every order and flip of MUX2_X1 is about 3.7e12 placements, 10 hours on one core, and it runs again in the copy for the solver fault.
     - high
     - pixenum enumerates every column order, finds the flips of each order exactly by dynamic programming over neighbouring flip states, and drops an order whose prefix is already too wide.
     - ``make agreement`` in CI runs pixenum, z3 and CP-SAT on INV_X1, NAND2_X1 and MUX2_X1 and prints their times. pixenum visits 239 orders of MUX2_X1 in 0.07 s, and z3 and CP-SAT (OPTIMAL) agree at 9 sites (doc/placement.md, section Agreement).
     - closed
   * - DR5
     - On two cores, characterisation alone (about 3,400 runs at 1.1 s) takes 32 minutes and CI about 70 minutes, against the 60-minute limit.
     - high
     - The budget is set for two cores. One transient per grid point covers both edges and every output, constraints use a secant search of about 6 runs, a fault that touches C++ configures a fresh build folder, and .ci/run prints the time of each step. Each ngspice run holds the transients of one slew row, because loading the kit's models takes about 0.3 s of every run.
     - reports/ci_times.md with measured step times from a CI run on two cores. Characterisation of INV_X1 and TAP took 0.71 s per run of seven grid points on two cores, about 0.10 s per grid point against the 0.4 s of the plan. The run of commit 6d11e8d took 562 s on two cores, with z3, CP-SAT and pixenum in 14 s, the S/D study in 12 s and the two faults so far in 107 s. The run of commit a1b1808 took 1231 s on two cores. Its fault builds take every file but the patched one and src/source_dir.cpp from the compiler cache that signoff's copy carries, and the two faults took 150 s. Its routing suite took 477 s against the 6 minutes of the budget, because pixgen still routes placements that cannot route. The run of commit b07d761 took 1507 s, with the interpolation check, which the budget has no line for, in 61 s.
     - characterisation, pixenum, the S/D study and two faults measured, other steps open
   * - DR6
     - PMOS Activ may reach y = 2.67 um while NWell and pSD stopped at the top edge, 0.27 um away, so a cell checked alone or a pair of rows fails NW.c (0.31) and pSD.i (0.30).
     - high
     - NWell extends 0.24 um and pSD 0.08 um past the top edge.
     - signoff run, drc and abutment on INV_X1 and TAP (CI run, see reports/ci_times.md).
     - closed
   * - DR7
     - A Via1 landing on Metal1 track 1 reaches down to y = 0.315 um and a 0.29 um rail up to 0.145 um, a gap of 0.17 um against M1.b 0.18. Track 6 is the same, and a third of the access points were illegal.
     - medium
     - Rails are 0.26 um wide, which leaves 0.185 um, and a Via1 on track 1 or 6 keeps its Metal1 end caps along x.
     - The access study in tests/test_access_drc.py lands a Via1 on pin Y of INV_X1 at tracks 1 and 6 with its end caps along x, and the kit's DRC finds it clean. With the end caps along y it flags M1.b at 0.145 um. The cell router draws every Via1 it places, on tracks 1 and 6 too, with its Metal1 end caps along x, and the unit case Route.NetAcrossAMetal1WallTakesMetal2 in src/tests/test_route.cpp requires that landing on both tracks, 0.185 um from the rails. INV_X1 and NAND2_X1 as routed use no Via1. The routed block's DRC is not built.
     - cells closed, block open
   * - DR8
     - pSD ended 0.07 um past a cell side and PMOS Activ may sit 0.105 um inside it, which gives 0.175 um against pSD.c 0.18 beside TAP, where no neighbouring pSD helps.
     - medium
     - pSD extends 0.08 um past the sides. The N+ tie of TAP keeps 0.11 um from its sides and top edge (pSD.d1 0.03).
     - signoff run, drc and abutment on INV_X1 and TAP (CI run, see reports/ci_times.md), which places INV_X1 beside TAP in every flip.
     - closed
   * - DR9
     - The planned HITLATCH_X1 put an inverter on n1, so with HIT and RST both high Q = 1 and the hit wins, against the Verilog model. The interim NAND latch had the same fault and was set by an idle low HIT.
     - medium
     - The output stage is Q = NOR(RST, n1), 12 devices. The interim latch is set through NAND2(HIT, RST_N) and reset by RST_N.
     - signoff logic on HITLATCH_X1 with every input vector, and the block testbench with a hit during reset.
     - open
   * - DR10
     - The first block needs MUX2_X1, which is not a central cell, so the block cannot be built before the central cells pass. Changing the count/shift mode while a clock is high gives bit 0 a false edge.
     - high
     - The first select is NAND2(NAND2(A1, S), NAND2(A0, S_N)) with S_N from INV_X1. The mode changes only while both clock sources are low, and the block testbench keeps that order.
     - The first routed block with central cells only, and its testbench.
     - open
   * - DR11
     - ``signoff extract`` writes build/extracted/CELL.spice by default, so two sizing candidates run in parallel overwrite each other's netlist and the loop ranks mislabelled figures.
     - medium
     - Each candidate extracts with --to and --out into its own run folder, and its extracted W and ng are checked against the candidate. The chosen cell is extracted again by the normal flow.
     - Sizing test that runs two candidates in parallel and checks the widths in each netlist.
     - open
   * - R2-1
     - With a TAP every 36 um from the left end, a 60 um row has TAPs at 0 and 36 um, and its right end is about 22 um from a tie, beyond the 20 um of LU.a and LU.b.
     - high
     - A TAP at both ends of every row and row segment, and at most 36 um between neighbouring TAPs.
     - The row study in tests/test_tap_row.py, where the kit's DRC flags LU.a and LU.b at the right end of a 60 um row under the old rule and finds nothing under the new one. The tap script of the block must hold the same rule.
     - rule shown by the row study, block open
   * - R3-1
     - Pad and gate positions were whole nanometres in the z3 model. Where two pads are held apart by the 0.48 um rule the optimiser's objective is flat, and z3 put a pad of FLAT_X1 at 906 nm, so a drawing put GatPoly and Cont off the 5 nm grid and failed the kit's DRC. INV_X1 and NAND2_X1 passed only because their optima are single points.
     - high
     - Every length of the z3 model is a whole number of grid steps, and a length that is not is an error naming the cell, in pixgen, pixenum and CP-SAT alike. pixgen refuses to write a shape or label off the grid, naming the cell, layer and box.
     - Place.FlatOptimumStaysOnTheGrid, Place.GateOffTheGridIsRefused (one grid step and one nanometre off), Place.PitchOffTheGridNamesTheCell, EnumGrid.LengthOffTheGridNamesTheCell, the off-grid case of test_cpsat.py and Layout.ShapeOffTheGridIsRefused (1 and 4 nm off). The routing suite runs every routed case through signoff drc.
     - closed
   * - R3-2
     - The model had no rule between a gate pad and a strap that joins NMOS and PMOS through the contact row. In MUX2_X1, 152 of 175 failed placements had the pad's contact on top of such a strap, so the router had no legal node for the gate.
     - high
     - The drawing joins NMOS and PMOS straps through the contact row only where the joined strap keeps M1.b from the gate contact cover of every other net. Otherwise the two straps are drawn apart and the router joins them. The placement model is unchanged.
     - Layout.ThroughRowStrapKeepsClearOfPads (at M1.b and one grid step closer). MUX2_X1 no longer fails on a gate without a legal node, and it routes at 12 sites (row DR3).
     - closed
   * - R4-4
     - Where two logic cells meet corner to corner across the shared VDD edge and TAP cells fill the other two corners, the 0.08 um pSD overhangs of the two cells overlap in a 0.16 um square, whose diagonal (0.226 um) breaks pSD.a (0.31). The routing suite's abutment run found it in 6 places, and the block will place this junction beside every TAP.
     - high
     - The pSD of a logic cell reaches 0.135 um past its top edge, so the overlap is 0.16 by 0.27 um and its diagonal 0.314 um. The side overhang stays 0.08 um, because two logic cells one site apart must keep pSD.b (0.31) and 0.085 um is the most that allows. TAP's NWell tie ends 0.165 um below its top edge to keep pSD.d1 from the longer overhang. The template notes give the derivation.
     - The junction study in tests/test_junctions.py runs the kit's DRC on every pair of rows that share a rail (128 pairs, with one-site gaps), clean now and failing pSD.a in 6 pairs with the GDS of commit a4f33c7, and on copies of the cells one grid step past each overhang limit (pSD.a at 0.130 past the top, pSD.b at 0.090 past a side). In the routing suite run of commit af4d29c, all 16 routed cases pass signoff's abutment check. The block's routed DRC is not built yet.
     - cells closed, block open
   * - R4-5
     - pixgen drew a cell with a floating gate, accepted a [function] that reads a pin the cell does not have, crashed with SIGFPE on a zero site width, and left a new GDS beside an old LEF when the LEF could not be written.
     - medium
     - Each is an error that names the file, the line or key and the cause, and leaves the old views as they were. pixgen writes every view to a temporary file and renames them into place together. Syntax errors in a cell source or template give the line and column, and a fold off the grid names the CDL line, the device, its width and the finger count.
     - Cdl.FloatingGateNamesLineDeviceAndNet and Cdl.GateOnPortOrTerminalIsDriven, CellSource.FunctionReadsOnlyPinsOfTheCell, the Template cases (every key at zero, negative and its least legal value), the FileSet cases, Layout.OffGridFoldNamesTheNetlist, and the command-line cases in tests/test_pixgen.py, each with a case just inside the limit that passes. pixenum does not check for floating gates.
     - closed
   * - R5-1
     - The kit's 7 x 7 indices missed 5% or 2 ps between entries, up to 4.4 times, below 0.0234 pF.
     - high
     - Entries at 0.05 ns and 0.004 and 0.01 pF.
     - char/interpolation.py in make check.
     - closed
