# Characterisation

We characterise every cell on the netlist that `signoff extract` writes (build/extracted/NAME.spice), with the kit's sg13_lv models in ngspice 45. The corners are read from the locked limits of the specification, so the Liberty files and the sign-off simulate the same conditions.

| corner | models | VDD (V) | temperature (C) | Liberty |
|---|---|---|---|---|
| tt | mos_tt, res_typ, cap_typ | 1.20 | 25 | lib/pixcount_tt.lib |
| ss | mos_ss, res_wcs, cap_wcs | 1.08 | 125 | lib/pixcount_ss.lib |

`make` writes both files into build/lib with char/characterise.py and copies them into lib/. `make check` writes them into build/lib only, and signoff compares the committed copies with the rebuilt ones.

## Tables

Delay and slew tables are 8 x 9. Their indices hold every entry of the kit's indices of sg13g2_stdcell, so that any table can be set beside the kit's at those entries, and add one slew and two loads (0.05 ns, 0.004 and 0.01 pF). Loads are scaled by the drive in the cell's name (X2 doubles them).

| index | values |
|---|---|
| input slew (ns) | 0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 |
| load at X1 (pF) | 0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 |

STA reads a table only by bilinear interpolation, and delay and slew bend strongly in load below 0.0234 pF, most of all at slow inputs, where the output edge overlaps the input ramp. That interval holds every net of up to about eight X1 inputs, and the kit's entries alone are too far apart there for the tables to hold 5% or 2 ps between them (see Between the entries). The slew 0.05 ns is added for the same reason at light loads.

Delay is measured at 50% of the swing, and slew between 20% and 80%. The input is a straight ramp over slew / 0.6, and the Liberty carries it as its normalized_driver_waveform, which signoff uses when it simulates again.

## Runs

Each ngspice run covers one row of the grid for one input and one state of the other inputs. It holds nine transients, one per load, and each transient drives the input up and then down, so that both edges of every output come from one simulation. We group a row into one run because loading the kit's models takes about 0.3 s of every run, while a transient takes about 0.1 s. Each transient starts from its DC operating point.

- The input edge starts 50 ps into the transient. Each edge has a window of its ramp plus 0.5 ns plus 40 ns/pF of load (divided by the drive).
- The output must end its window within 1% of the swing from its rail, or the run fails.
- The time step is limited to a tenth of the shorter of the ramp and an estimated output transition, with gear integration and reltol 1e-4.
- Where several states of the other inputs sensitise an arc, every table entry takes the slowest state, so a delay holds for any state.
- An input is also run in every state of the other inputs in which it switches no output (A of NAND2_X1 with B low). In such a run every output must stay less than half the swing from the rail that the function gives, and end its window within 1% of it.
- An input that switches no output in any state is refused, because the function never reads it.

Runs are spread over a pool of workers, each in its own folder under build/char with one ngspice thread. A failed or garbled run, a threshold that is never crossed, an output that does not settle or a missing netlist stops the characterisation with an error naming the cell, the corner and the grid point, and no Liberty is written.

At each corner there is one leakage run per cell, 8 rows for INV_X1 and 32 for NAND2_X1, whose two inputs are each run with the other input high and low. `char/characterise.py --cells INV_X1 NAND2_X1 TAP --corners tt ss --out build/lib --jobs 4` printed `86 ngspice runs, 0.94 s per run, 22.1 s on 4 workers`.

## Power and capacitance

- The internal energy of an edge is the energy drawn from the supplies over its window, less the leakage power at the end of the window times its length. A rising output also has the energy of its load (C x VDD^2) taken off. A fall can therefore read slightly negative at the fastest input slews, because a fast input edge couples charge back into VDD through the PMOS gate.
- Input capacitance is the charge that the input source delivers over an edge window, divided by VDD. Each window starts and ends in a steady state, so this is the charge over the swing and does not depend on the load or slew. It does depend on the state of the other inputs, so the Liberty gives the mean over every run of the pin, in every state, and the extremes as ranges. A of NAND2_X1 at tt takes 1.9 fF with B low and 3.2 fF with B high, where the Miller charge of Y comes in.
- Leakage is taken from a DC operating point for every input state. It is the power of all sources, the inputs included, so gate leakage counts. The cell's figure is the mean of its states, and every state has its own leakage_power group with its when (!A&!B and so on), as in the kit.

## Power of an input that switches no output

The edges of a run in which the output stays put still draw energy from VDD, and we give it on the input pin in the form that the kit uses for sg13g2_nand2b_1.

- Each such state gets an internal_power group on the input pin with its when (!B for A of NAND2_X1), holding rise_power and fall_power over the input slew only (template passive_power_7). Rise and fall are the edges of the input.
- The energy is that of the supplies over the edge window less leakage, as for an arc. Each entry is the greatest over the nine loads of its run. The load itself does not enter, but it sets the length of the window (see below).
- A last group with no when takes the greatest of the states at each slew. NAND2_X1 has one such state per input, so the two groups are equal.

The kit's sg13g2_nand2_1 leaves these groups out. We keep them, because the single edges are not small. In lib/pixcount_tt.lib, A with B low has a rise of -1.67 fJ and a fall of 2.17 fJ at slew 0.174 ns, although the two together come to only 0.50 fJ. The rise is negative because the rising gate of MP0 pushes charge into VDD, and the fall draws it back.

Each transient starts from its DC operating point, so a rise of A with B low also charges n1 through MN0 from its level with both inputs low. That charging ends in weak inversion and still draws current many ns later, so the rise depends on the window length. The leakage power taken off is read at the end of the window and still holds some of this current, so the short windows of light loads read the rise more negative, and the greatest over the loads is that of the longest window (13 ns at slew 0.174 ns). The cross-check below, over a fixed 3 ns with the true leakage taken off, agrees with it within 1%.

## Cross-checks

tests/test_char_crosscheck.py compares INV_X1 and NAND2_X1 at tt with second simulations, written apart from the characteriser.

- Delay of INV_X1: single edges from a DC start, timed by ngspice's own `.meas`, at the grid point where rise and fall differ most. Both must agree with the Liberty within 2%, and the test first requires the two edges to differ by more than twice that, so swapped edges cannot pass.
- Input capacitance of INV_X1: the small-signal capacitance at 121 points of a DC sweep of the input, integrated over the sweep and divided by VDD. It must agree with the Liberty within 3%.
- Input power of NAND2_X1: one edge of A with B low, from a DC start, with the supply current integrated by `.meas` over 3 ns and the leakage of the final state, from its own operating point, taken off. At slew 0.174 ns, own_energy in the test gives -1.686 fJ for the rise and 2.172 fJ for the fall, against -1.670 fJ and 2.174 fJ in the Liberty, and both must agree within 3%. The two edges have opposite signs, so swapped edges cannot pass.

signoff also simulates this power again, but only as the sum of a rise and a fall. In `signoff run signoff/pixcount.toml --only liberty,logic,arcs -v`, B of NAND2_X1 at tt sums to 0.051 fJ in the Liberty and 0.010 fJ in signoff's run, and the item still passes, so signoff allows an absolute slack on sums this small. The check above is what holds the single edges.

## Between the entries

signoff judges each table at one grid point and at any sharp bend, and the cross-checks above are at grid points too, so char/interpolation.py holds the tables between their entries. `make check` runs it on the rebuilt Liberty of every logic cell at tt and ss.

- The points are every slew of the index and every midpoint of its intervals, each against every load of the index, every midpoint of its intervals and the loads of one and two X1 inputs (3 and 6 fF), less the grid entries themselves. A fixed load below a table's first load (3 fF at X4 and above) is left out, and no point outside the indices is checked.
- Each point is simulated on the extracted netlist with the Liberty's driver waveform, interpolated along its slew index, and a lumped load. Delay and slew are timed by ngspice's own `.meas` at the Liberty's thresholds.
- Where several states of the other inputs sensitise an arc, the slowest is taken, as in the tables.
- A point holds when the table's bilinear value is within 5% of the smaller of the two figures, or within 2 ps.
- A miss fails the check unless signoff/pending lists it under own:interpolation, and that row fails the check once every point holds.

Its tests compare the check's figures at a grid point of INV_X1 with the Liberty entries there (within 2%), and its bilinear value with OpenSTA's lookup under the lumped_cap delay calculator (within 0.1 ps). Power tables are not checked between their entries.

reports/interpolation.md holds the last run (`make interpolation`, on the Liberty committed with this note). Every one of the 5112 points holds, and the worst is ss INV_X1 cell_rise at slew 1.885 ns and 16.7 fF, 0.79 of its allowance.

## Verilog

char/specify.py writes the specify block of each logic cell from the tt Liberty. Each path delay is the cell_rise and cell_fall entry at slew 0.174 ns and load 0.039 pF at X1, scaled by drive, found by value in the table's indices. The rest of the cell's Verilog is not generated, and the writer replaces only the block.

## TAP

TAP has no logic, so signoff runs the stated bench benches/tap_supply.sp instead. It prints the magnitude of the supply current of TAP between its rails as idd_pa, which the specification holds to at most 10 pA. The extracted TAP holds only wiring capacitance, because the extraction does not give the NWell to substrate junction a device. The bench therefore reads 0 pA at both corners, and the junction leakage of the well is not simulated.

## Beside the kit

The figures below come from char/compare_kit.py on the Liberty files committed with this note, which are copies of those written by the characterise command above, against the kit's sg13g2_stdcell_typ_1p20V_25C and sg13g2_stdcell_slow_1p08V_125C. Delays and slews are at slew 0.174 ns and load 0.039 pF.

### INV_X1 beside sg13g2_inv_1

From `char/compare_kit.py --cell INV_X1 --kit-cell sg13g2_inv_1 --output Y --input A`.

| figure | tt INV_X1 | tt sg13g2_inv_1 | ss INV_X1 | ss sg13g2_inv_1 |
|---|---|---|---|---|
| rise delay (ps) | 198.3 | 211.2 | 271.6 | 286.2 |
| fall delay (ps) | 175.1 | 196.2 | 241.5 | 268.3 |
| rise slew (ps) | 175.5 | 182.7 | 266.7 | 261.7 |
| fall slew (ps) | 130.1 | 149.7 | 207.7 | 218.0 |
| input capacitance (fF) | 2.964 | 2.867 | 2.850 | 2.703 |
| leakage, mean of states (pW) | 55.53 | 63.00 | 288.5 | 306.5 |
| area (um2) | 4.234 | 5.443 | 4.234 | 5.443 |

### NAND2_X1 beside sg13g2_nand2_1

From `char/compare_kit.py --cell NAND2_X1 --kit-cell sg13g2_nand2_1 --output Y --input A`, and the same with `--input B`, on the Liberty of the routed NAND2_X1. Both cells have one unconditional arc per input, so each delay is that of the one state that sensitises it (the other input high).

| figure | tt NAND2_X1 | tt sg13g2_nand2_1 | ss NAND2_X1 | ss sg13g2_nand2_1 |
|---|---|---|---|---|
| A to Y rise delay (ps) | 201.6 | 213.4 | 277.0 | 289.2 |
| A to Y fall delay (ps) | 251.2 | 270.2 | 373.6 | 389.2 |
| A to Y rise slew (ps) | 178.5 | 184.4 | 272.5 | 264.6 |
| A to Y fall slew (ps) | 233.3 | 239.6 | 385.5 | 375.3 |
| B to Y rise delay (ps) | 204.5 | 217.5 | 281.3 | 294.8 |
| B to Y fall delay (ps) | 250.9 | 264.0 | 378.9 | 390.4 |
| B to Y rise slew (ps) | 181.2 | 187.8 | 277.4 | 269.9 |
| B to Y fall slew (ps) | 233.3 | 234.1 | 385.4 | 373.3 |
| A capacitance (fF) | 2.535 | 2.886 | 2.451 | 2.722 |
| B capacitance (fF) | 2.569 | 2.978 | 2.461 | 2.787 |
| leakage, mean of states (pW) | 70.43 | 81.25 | 296.5 | 316.2 |
| area (um2) | 5.645 | 7.258 | 5.645 | 7.258 |

NAND2_X1 has 0.72 um series NMOS and 1.06 um PMOS, against 0.74 um and 1.12 um in sg13g2_nand2_1. The routed NAND2_X1 changed with the pad positions and strap cut-backs of the routing note, and its Y now runs along track 5 (access points at x 0.72 and 1.20 there).

Note that the kit's tables were made with its own extraction and characterisation, which we have not repeated, so the ratios compare two flows as well as two layouts.
