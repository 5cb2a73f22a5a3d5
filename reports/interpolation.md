# Liberty tables between their entries

Written by char/interpolation.py (`char/interpolation.py --cells INV_X1 NAND2_X1 --corners tt ss --lib-dir lib --work build/interpolation --report build/interpolation/report.md --jobs 6`) on lib/pixcount_tt.lib (sha256 6c5e55cfc84c), lib/pixcount_ss.lib (sha256 857bd7c464c2).

Each point is the ngspice figure of the extracted netlist against the table's bilinear value, allowed 5% of the smaller of the two or 2 ps. Share is the error over its allowance, so a share above 1 is a miss. The points are every slew of the index and every midpoint of its intervals, each against every load of the index, every midpoint of its intervals and 3 and 6 fF, less the grid entries themselves. Power tables are not checked between their entries.

3504 points in 24 tables, 712 missing.

| corner | arc | table | points | misses | worst slew (ns) | worst load (pF) | ngspice (ps) | Liberty (ps) | error (ps) | share |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | INV_X1 A to Y | cell_fall | 146 | 37 | 0.4851 | 0.006 | 134.9 | 112.5 | -22.4 | 3.98 |
| tt | INV_X1 A to Y | cell_rise | 146 | 37 | 1.8852 | 0.006 | 225.9 | 185.7 | -40.2 | 4.33 |
| tt | INV_X1 A to Y | fall_transition | 146 | 31 | 0.4851 | 0.006 | 106.5 | 92.1 | -14.4 | 3.13 |
| tt | INV_X1 A to Y | rise_transition | 146 | 30 | 0.4851 | 0.006 | 118.8 | 102.4 | -16.4 | 3.20 |
| tt | NAND2_X1 A to Y | cell_fall | 146 | 32 | 0.4851 | 0.006 | 169.1 | 148.0 | -21.1 | 2.85 |
| tt | NAND2_X1 A to Y | cell_rise | 146 | 36 | 1.8852 | 0.006 | 235.2 | 198.0 | -37.3 | 3.76 |
| tt | NAND2_X1 A to Y | fall_transition | 146 | 28 | 0.4851 | 0.006 | 130.1 | 116.3 | -13.8 | 2.38 |
| tt | NAND2_X1 A to Y | rise_transition | 146 | 30 | 0.4851 | 0.006 | 125.1 | 111.2 | -14.0 | 2.51 |
| tt | NAND2_X1 B to Y | cell_fall | 146 | 29 | 0.9519 | 0.006 | 228.3 | 201.2 | -27.2 | 2.70 |
| tt | NAND2_X1 B to Y | cell_rise | 146 | 35 | 1.8852 | 0.006 | 261.9 | 230.1 | -31.7 | 2.76 |
| tt | NAND2_X1 B to Y | fall_transition | 146 | 20 | 1.8852 | 0.006 | 260.7 | 238.6 | -22.1 | 1.85 |
| tt | NAND2_X1 B to Y | rise_transition | 146 | 29 | 0.4851 | 0.006 | 127.2 | 113.5 | -13.7 | 2.41 |
| ss | INV_X1 A to Y | cell_fall | 146 | 35 | 0.9519 | 0.006 | 258.0 | 214.7 | -43.3 | 4.04 |
| ss | INV_X1 A to Y | cell_rise | 146 | 34 | 1.8852 | 0.006 | 338.9 | 278.2 | -60.7 | 4.37 |
| ss | INV_X1 A to Y | fall_transition | 146 | 31 | 0.9519 | 0.006 | 205.6 | 177.7 | -27.8 | 3.13 |
| ss | INV_X1 A to Y | rise_transition | 146 | 32 | 0.9519 | 0.006 | 221.4 | 190.8 | -30.6 | 3.21 |
| ss | NAND2_X1 A to Y | cell_fall | 146 | 26 | 0.9519 | 0.006 | 316.8 | 276.8 | -40.0 | 2.89 |
| ss | NAND2_X1 A to Y | cell_rise | 146 | 29 | 1.8852 | 0.006 | 359.4 | 304.9 | -54.6 | 3.58 |
| ss | NAND2_X1 A to Y | fall_transition | 146 | 27 | 0.9519 | 0.006 | 245.3 | 218.9 | -26.5 | 2.42 |
| ss | NAND2_X1 A to Y | rise_transition | 146 | 30 | 0.9519 | 0.006 | 232.3 | 206.6 | -25.8 | 2.50 |
| ss | NAND2_X1 B to Y | cell_fall | 146 | 23 | 1.8852 | 0.006 | 450.6 | 396.8 | -53.8 | 2.71 |
| ss | NAND2_X1 B to Y | cell_rise | 146 | 28 | 1.8852 | 0.006 | 390.7 | 343.2 | -47.6 | 2.77 |
| ss | NAND2_X1 B to Y | fall_transition | 146 | 15 | 1.8852 | 0.006 | 327.1 | 297.8 | -29.3 | 1.97 |
| ss | NAND2_X1 B to Y | rise_transition | 146 | 28 | 0.9519 | 0.006 | 234.4 | 208.9 | -25.4 | 2.43 |
