# Characterisation

We characterise every cell on the netlist that `signoff extract` writes (build/extracted/NAME.spice), with the kit's sg13_lv models in ngspice 45. The corners are read from the locked limits of the specification, so the Liberty files and the sign-off simulate the same conditions.

| corner | models | VDD (V) | temperature (C) | Liberty |
|---|---|---|---|---|
| tt | mos_tt, res_typ, cap_typ | 1.20 | 25 | lib/pixcount_tt.lib |
| ss | mos_ss, res_wcs, cap_wcs | 1.08 | 125 | lib/pixcount_ss.lib |

`make` writes both files into build/lib with char/characterise.py and copies them into lib/. `make check` writes them into build/lib only, and signoff compares the committed copies with the rebuilt ones.

## Tables

Delay and slew tables are 7 x 7 on the kit's own indices of sg13g2_stdcell, so that any table can be set beside the kit's. Loads are scaled by the drive in the cell's name (X2 doubles them).

| index | values |
|---|---|
| input slew (ns) | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 |
| load at X1 (pF) | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 |

Delay is measured at 50% of the swing, and slew between 20% and 80%. The input is a straight ramp over slew / 0.6, and the Liberty carries it as its normalized_driver_waveform, which signoff uses when it simulates again.

## Runs

Each ngspice run covers one row of the grid for one input and one state of the other inputs. It holds seven transients, one per load, and each transient drives the input up and then down, so that both edges of every output come from one simulation. We group a row into one run because loading the kit's models takes about 0.3 s of every run, while a transient takes about 0.1 s. Each transient starts from its DC operating point.

- The input edge starts 50 ps into the transient. Each edge has a window of its ramp plus 0.5 ns plus 40 ns/pF of load (divided by the drive).
- The output must end its window within 1% of the swing from its rail, or the run fails.
- The time step is limited to a tenth of the shorter of the ramp and an estimated output transition, with gear integration and reltol 1e-4.
- Where several states of the other inputs sensitise an arc, every table entry takes the slowest state, so a delay holds for any state.

Runs are spread over a pool of workers, each in its own folder under build/char with one ngspice thread. A failed or garbled run, a threshold that is never crossed, an output that does not settle or a missing netlist stops the characterisation with an error naming the cell, the corner and the grid point, and no Liberty is written.

## Power and capacitance

- The internal energy of an edge is the energy drawn from the supplies over its window, less the leakage power at the end of the window times its length. A rising output also has the energy of its load (C x VDD^2) taken off. A fall can therefore read slightly negative at the fastest input slews, because a fast input edge couples charge back into VDD through the PMOS gate.
- Input capacitance is the charge that the input source delivers over an edge window, divided by VDD. Each window starts and ends in a steady state, so this is the charge over the swing and does not depend on the load or slew. The Liberty gives the mean over the grid and the extremes as ranges.
- Leakage is taken from a DC operating point for every input state. It is the power of all sources, the inputs included, so gate leakage counts. The cell's figure is the mean of its states.

## Cross-checks

tests/test_char_crosscheck.py compares INV_X1 at tt with a second simulation, written apart from the characteriser.

- Delay: single edges from a DC start, timed by ngspice's own `.meas`, at the grid point where rise and fall differ most. Both must agree with the Liberty within 2%, and the test first requires the two edges to differ by more than twice that, so swapped edges cannot pass.
- Input capacitance: the small-signal capacitance at 121 points of a DC sweep of the input, integrated over the sweep and divided by VDD. It must agree with the Liberty within 3%.

## Verilog

char/specify.py writes the specify block of each logic cell from the tt Liberty. Each path delay is the cell_rise and cell_fall entry at slew index 2 and load index 2 (0.174 ns and 0.039 pF at X1). The rest of the cell's Verilog is not generated, and the writer replaces only the block.

## TAP

TAP has no logic, so signoff runs the stated bench benches/tap_supply.sp instead. It prints the magnitude of the supply current of TAP between its rails as idd_pa, which the specification holds to at most 10 pA. The extracted TAP holds only wiring capacitance, because the extraction does not give the NWell to substrate junction a device. The bench therefore reads 0 pA at both corners, and the junction leakage of the well is not simulated.

## INV_X1 beside sg13g2_inv_1

These figures come from `char/compare_kit.py --cell INV_X1 --kit-cell sg13g2_inv_1 --output Y --input A` on the Liberty files committed with this note, written by `make views` on 2026-12-20, against the kit's sg13g2_stdcell_typ_1p20V_25C and sg13g2_stdcell_slow_1p08V_125C. Delays and slews are at slew 0.174 ns and load 0.039 pF.

| figure | tt INV_X1 | tt sg13g2_inv_1 | ss INV_X1 | ss sg13g2_inv_1 |
|---|---|---|---|---|
| rise delay (ps) | 198.2 | 211.2 | 271.5 | 286.2 |
| fall delay (ps) | 175.1 | 196.2 | 241.5 | 268.3 |
| rise slew (ps) | 175.3 | 182.7 | 266.8 | 261.7 |
| fall slew (ps) | 130.1 | 149.7 | 207.7 | 218.0 |
| input capacitance (fF) | 2.963 | 2.867 | 2.850 | 2.703 |
| leakage, mean of states (pW) | 55.53 | 63.00 | 288.5 | 306.5 |
| area (um2) | 4.234 | 5.443 | 4.234 | 5.443 |

Note that the kit's tables were made with its own extraction and characterisation, which we have not repeated, so the ratios compare two flows as well as two layouts.
