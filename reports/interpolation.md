# Liberty tables between their entries

Written by char/interpolation.py (`char/interpolation.py --cells INV_X1 NAND2_X1 --corners tt ss --lib-dir build/lib --work build/interpolation --report build/interpolation/report.md --jobs 6`) on build/lib/pixcount_tt.lib (sha256 ecc22600f6a6), build/lib/pixcount_ss.lib (sha256 c49221ffcfc8).

Each point is the ngspice figure of the extracted netlist against the table's bilinear value, allowed 5% of the smaller of the two or 2 ps. Share is the error over its allowance, so a share above 1 is a miss. The points are every slew of the index and every midpoint of its intervals, each against every load of the index, every midpoint of its intervals and 3 and 6 fF, less the grid entries themselves. Power tables are not checked between their entries.

5112 points in 24 tables, 0 missing.

| corner | arc | table | points | misses | worst slew (ns) | worst load (pF) | ngspice (ps) | Liberty (ps) | error (ps) | share |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | INV_X1 A to Y | cell_fall | 213 | 0 | 0.9519 | 0.0167 | 288.7 | 278.6 | -10.1 | 0.73 |
| tt | INV_X1 A to Y | cell_rise | 213 | 0 | 1.8852 | 0.0025 | 149.9 | 144.4 | -5.5 | 0.76 |
| tt | INV_X1 A to Y | fall_transition | 213 | 0 | 1.8852 | 0.0167 | 350.3 | 339.8 | -10.5 | 0.62 |
| tt | INV_X1 A to Y | rise_transition | 213 | 0 | 0.9519 | 0.0167 | 253.4 | 245.5 | -7.9 | 0.64 |
| tt | NAND2_X1 A to Y | cell_fall | 213 | 0 | 0.9519 | 0.0167 | 349.6 | 338.8 | -10.7 | 0.63 |
| tt | NAND2_X1 A to Y | cell_rise | 213 | 0 | 1.8852 | 0.0167 | 396.0 | 381.7 | -14.3 | 0.75 |
| tt | NAND2_X1 A to Y | fall_transition | 213 | 0 | 0.9519 | 0.0167 | 271.8 | 264.2 | -7.6 | 0.57 |
| tt | NAND2_X1 A to Y | rise_transition | 213 | 0 | 0.0733 | 0.006 | 41.9 | 43.1 | +1.2 | 0.60 |
| tt | NAND2_X1 B to Y | cell_fall | 213 | 0 | 1.8852 | 0.0167 | 468.2 | 454.3 | -13.9 | 0.61 |
| tt | NAND2_X1 B to Y | cell_rise | 213 | 0 | 0.9519 | 0.0167 | 312.7 | 302.3 | -10.3 | 0.68 |
| tt | NAND2_X1 B to Y | fall_transition | 213 | 0 | 1.8852 | 0.0167 | 353.6 | 344.8 | -8.8 | 0.51 |
| tt | NAND2_X1 B to Y | rise_transition | 213 | 0 | 1.8852 | 0.0167 | 393.7 | 382.5 | -11.2 | 0.59 |
| ss | INV_X1 A to Y | cell_fall | 213 | 0 | 1.8852 | 0.0167 | 553.6 | 533.7 | -19.9 | 0.74 |
| ss | INV_X1 A to Y | cell_rise | 213 | 0 | 1.8852 | 0.0167 | 558.0 | 536.8 | -21.2 | 0.79 |
| ss | INV_X1 A to Y | fall_transition | 213 | 0 | 0.0733 | 0.006 | 42.4 | 43.8 | +1.4 | 0.67 |
| ss | INV_X1 A to Y | rise_transition | 213 | 0 | 1.8852 | 0.0167 | 471.3 | 456.1 | -15.2 | 0.67 |
| ss | NAND2_X1 A to Y | cell_fall | 213 | 0 | 1.8852 | 0.0167 | 656.3 | 635.6 | -20.7 | 0.65 |
| ss | NAND2_X1 A to Y | cell_rise | 213 | 0 | 1.8852 | 0.0167 | 571.7 | 550.8 | -20.9 | 0.76 |
| ss | NAND2_X1 A to Y | fall_transition | 213 | 0 | 1.8852 | 0.0167 | 511.8 | 497.4 | -14.4 | 0.58 |
| ss | NAND2_X1 A to Y | rise_transition | 213 | 0 | 1.8852 | 0.0167 | 482.3 | 467.8 | -14.5 | 0.62 |
| ss | NAND2_X1 B to Y | cell_fall | 213 | 0 | 1.8852 | 0.0167 | 662.1 | 642.1 | -20.0 | 0.62 |
| ss | NAND2_X1 B to Y | cell_rise | 213 | 0 | 1.8852 | 0.0167 | 592.3 | 572.0 | -20.3 | 0.71 |
| ss | NAND2_X1 B to Y | fall_transition | 213 | 0 | 1.8852 | 0.007 | 340.4 | 332.0 | -8.4 | 0.50 |
| ss | NAND2_X1 B to Y | rise_transition | 213 | 0 | 1.8852 | 0.0167 | 484.0 | 469.6 | -14.4 | 0.61 |
