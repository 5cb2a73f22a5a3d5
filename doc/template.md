# PixSite template

Every pixcount cell sits on the PixSite template, which is 2.94 um high (7 Metal1 tracks of 0.42 um) and 0.48 um per site. The power rails and every pin are Metal1. Rows alternate in orientation and share their rails, so the VSS edge of one row meets the VSS edge of the mirrored row, and two rows that share VDD merge their NWell into one well.

The template is kept in tech/template.toml, where each binding number names the layout rule that sets it. The generator reads it directly. The site LEF (tech/pixcount_site.lef) and the OpenROAD track script (tech/make_tracks.tcl) are written from it by tech/make_tech.py, and `python3 tech/make_tech.py --check` fails when either committed file is out of date.

## Numbers

All values are in um. Rule names are those of the SG13G2 layout rules.

| item | value | rule |
|---|---|---|
| cell height | 2.94, 7 Metal1 tracks of 0.42 | two Via1 landings (0.21 high) on neighbouring tracks keep M1.b 0.18 |
| site PixSite | 0.48 x 2.94, CLASS CORE, SYMMETRY Y | one Metal2 pitch, and two 0.30 gate pads need 0.48 (Gat.b 0.18) |
| rails | Metal1, 0.26 wide, full cell width, centred on y = 0 (VSS) and y = 2.94 (VDD) | a Via1 landing on track 1 or 6 keeps 0.185 from the rail (M1.b 0.18) |
| Metal1 tracks | horizontal, y = 0.42 k for k = 1 to 6 | M1.a 0.16, M1.b 0.18 |
| Metal2 tracks | vertical, x = 0.24 + 0.48 k (site centres) | M2.a 0.20, M2.b 0.21 |
| gate length | 0.13 | Gat.a |
| NMOS Activ | y = 0.27 up to at most 0.99, so at most 0.72 per finger | Gat.c 0.18 plus half of Gat.b 0.18 across the mirrored VSS edge, and NW.d 0.31 below the split |
| PMOS Activ | y = 2.67 down to at least 1.61, so at most 1.06 per finger | NW.c 0.31 above the split, and Gat.c plus half of Gat.b below the VDD edge |
| split | y = 1.30, where NWell and pSD begin | |
| NWell | from the split to 0.24 past the top, left and right edges | NW.c and NW.d 0.31 hold for a cell checked alone |
| pSD | from the split to 0.08 past the left and right edges and 0.135 past the top edge | pSD.c 0.18 beside TAP and pSD.b 0.31 across a one-site gap at the sides, pSD.i 0.30 and pSD.a 0.31 at a corner junction at the top |
| gate contact row | y = 1.26, the only row for gate contacts | Cnt.e 0.14 from both diffusions |
| poly pad | 0.30 wide, centre at most 0.215 from the gate centre | Cnt.a 0.16 plus Cnt.d 0.07 on each side |
| Activ to left or right edge | at least 0.105 | half of Act.b 0.21 |
| GatPoly to left or right edge | at least 0.09 | half of Gat.b 0.18 |
| Metal1 to left or right edge | at least 0.09, rails excepted | half of M1.b 0.18 |
| DigiBnd (16/0) | the whole cell | Cnt.c is 0.05 inside DigiBnd, though the generator keeps 0.07 |
| prBoundary (189/4) | the cell outline | the kit's cells mark their outline the same way |
| TAP | two sites, 0.96 x 2.94 | |
| NWell tie in TAP | N+ Activ kept 0.11 from TAP's sides and 0.165 from its top | pSD.d1 0.03 from a neighbour's pSD overhang (0.08 at a side, 0.135 across VDD) |
| pSD in TAP | 0.155 inside TAP's sides and bottom, up to y = 0.99 | half of pSD.b 0.31, and pSD.b below the next cell's pSD at the split |
| substrate tie in TAP | P+ Activ with 0.03 of pSD around it | pSD.c1 |
| tie distance | at most 20 from P+ Activ in NWell to an NWell tie, and from N+ Activ in PWell to a substrate tie | LU.a, LU.b |
| TAP spacing | at both ends of every row and row segment, at most 36 apart | LU.a and LU.b, less the TAP width and the placement grid |
| Via1 | 0.19 square | V1.a |
| Via1 enclosure in Metal1 | 0.01 on two opposite sides, 0.05 on the other two | V1.c, V1.c1 |
| Via1 enclosure in Metal2 | 0.005 on two opposite sides, 0.05 on the other two | M2.c, M2.c1 |
| access points | at least 2 per signal pin | the specification's routing requirement |

A few of these are less obvious than they look:

- The pSD overhang of 0.08 together with the 0.105 Activ clearance gives 0.185 of pSD around a PMOS next to a side. That meets pSD.c where the neighbour is TAP, whose own pSD is kept inside it and does not help.
- NWell and pSD also extend past the top edge, because a PMOS reaching y = 2.67 is only 0.27 from that edge, short of NW.c and pSD.i.
- The pSD overhang past the top edge (0.135) is longer than the one past the sides (0.08) because of the corner junction, described below.
- The NMOS and PMOS limits are set at the VSS and VDD edges by the gate end cap plus half the poly space, because the mirrored row places its gates at the same distance on the far side of the shared rail.

Two details matter when drawing inside the template. Metal1 in a diffusion band must end 0.18 short of a Via1 landing on the contact row, which spans y = 1.155 to 1.365. A contact at the end of a Metal1 strap needs 0.05 of Metal1 beyond it (M1.c1).

## Section view

The drawing shows a cell from y = -0.13 to 3.18. It is to scale in neither direction. The outer `|` is NWell, `:` and `.` are pSD, the inner `|` are the cell's left and right edges and `#` is rail Metal1.

```
 y (um)
  3.18    +-------------------------------------------+   NWell top
  3.075   | ......................................... |   pSD top
  3.07    | : ##################################### : |   VDD rail top
  2.94    | : ##################################### : |   top edge, VDD rail centre
  2.81    | : ##################################### : |   VDD rail bottom
  2.67    | : |     +-----------------------+     | : |   PMOS Activ top
          | : |     |  PMOS, up to 1.06     |     | : |
  1.61    | : |     +-----------------------+     | : |   PMOS Activ bottom, lowest
          | : |                                   | : |
  1.30    +-+-+-----------------------------------+-+-+   split, NWell and pSD bottom
  1.26        |       [pad]   [pad]   [pad]       |       gate contact row
  0.99        |     +-----------------------+     |       NMOS Activ top, highest
              |     |  NMOS, up to 0.72     |     |
  0.27        |     +-----------------------+     |       NMOS Activ bottom
              |                                   |
  0.13        #####################################       VSS rail top
  0.00        #####################################       bottom edge, VSS rail centre
 -0.13        #####################################       VSS rail bottom
```

## Tap policy

The cells are tapless. TAP holds both ties of a row:

- an NWell tie, which is N+ Activ in NWell contacted to VDD,
- a substrate tie, which is P+ Activ under its own pSD contacted to VSS.

The NWell tie is kept 0.11 from TAP's sides and 0.165 from its top, so the pSD overhang of a neighbour (0.08) or of the mirrored row above (0.135) stays pSD.d1 (0.03) away. TAP's own pSD is kept 0.155 inside its sides and bottom, half of pSD.b, so two TAPs placed side by side or mirrored across VSS still keep pSD.b between their pSD. It ends at y = 0.99, pSD.b below the pSD of the next cell, which starts at the split.

LU.a and LU.b allow at most 20 um from any P+ Activ in NWell to an NWell tie and from any N+ Activ in PWell to a substrate tie. We place TAPs as follows:

- a TAP at both ends of every row and of every row segment, where a segment is a stretch of row broken by a macro or a blockage,
- at most 36 um between neighbouring TAPs in a row.

Both ends matter. With TAPs placed only every 36 um from the left end, a 60 um row gets TAPs at 0 and 36 um, and a cell ending at 59 um is about 22 um from the nearest tie, beyond LU.a and LU.b. A 53 um row passes under the same faulty rule, so a clean 4 x 4 block does not show the fault. A test of the rule needs a row whose length leaves a remainder above 20 um.

The row study in tests/test_tap_row.py shows the case with the kit's DRC. It builds rows of INV_X1, each with its mirror across VSS and with TAPs placed by one rule, stacks the three row pairs 30 um apart in one layout, beyond the reach of LU.a and LU.b, and runs the FEOL, Metal1 and extra rule sets on it. The figures below come from that test as `make check` runs it.

| row | TAPs at (um) | LU.a markers | LU.b markers |
|---|---|---|---|
| 60 um, TAP every 36 um from the left end | 0, 36 | 4 | 4 |
| 60 um, TAP at both ends, at most 36 um apart | 0, 29.28, 59.04 | 0 | 0 |
| 52.8 um, TAP every 36 um from the left end | 0, 36 | 0 | 0 |

The markers of the first row sit on the last two INV_X1 cells, whose P+ Activ starts 20.375 um from the NWell tie. The rule is held in a block by the block flow's tap script, which is not built yet, so no block has been placed under it so far.

## Row junctions

Rows alternate in orientation, so the pSD that a cell draws past its top edge meets the pSD of the cell above it in the mirrored row. Where two logic cells meet corner to corner across the shared VDD edge and TAP cells fill the other two corners, the two pSD shapes overlap only in the small rectangle that their overhangs make at the corner. It is twice the side overhang wide and twice the top overhang high, and the merged pSD is as narrow as its diagonal, between the two inner corners of the merged shape. With 0.08 past the top, as first drawn, the diagonal was 0.226, and the kit's DRC flagged pSD.a (0.31) at this corner junction in the routing suite's abutment run of commit a7340f6.

The side overhang cannot grow to close it, because two logic cells placed one site apart would then break pSD.b. Their pSD is 0.48 - 2 x 0.08 = 0.32 apart, and the largest side overhang that keeps 0.31 is 0.085. The top overhang grows instead. The diagonal is 2 x sqrt(0.08^2 + t^2), which reaches 0.31 at t = 0.133, so t is 0.135, the next grid value, with a diagonal of 0.314. TAP's NWell tie ends 0.165 below its top edge instead of 0.11, so that it keeps pSD.d1 (0.03) from the pSD of a logic cell in the mirrored row.

The junction study in tests/test_junctions.py checks this with the kit's DRC. It builds every pair of rows that share a rail, across VDD and across VSS. Each row holds a left and a right cell (INV_X1 or NAND2_X1 as the logic cell, or TAP) that either meet or stand one empty site apart, with a TAP at each end of the row. That gives 8 kinds of row and 128 row pairs, whose markers are told apart by position. The FEOL, latch-up and Metal1 rules run on the whole layout. Two more cases put copies of INV_X1 and NAND2_X1 one grid step past each overhang limit: 0.130 past the top at the corner junction, and 0.090 past the side that faces a one-site gap between two logic cells.

| arrangement | cases | pSD 0.08 past the top (GDS of commit a4f33c7) | pSD 0.135 past the top |
|---|---|---|---|
| logic cell and TAP corner to corner across VDD, both ways round | 6 | pSD.a | clean |
| one empty site between two logic cells | 30 | clean | clean |
| one empty site between a logic cell and a TAP | 56 | clean | clean |
| every other row pair | the rest of 128 | clean | clean |
| top overhang 0.130, corner junction | 1 | | pSD.a |
| side overhang 0.090, one empty site between two logic cells | 1 | | pSD.b |

The first column comes from the same study run on the GDS that pixgen wrote at commit a4f33c7, the second from `pytest tests/test_junctions.py` at commit af4d29c. The case counts overlap, because one row pair can hold a gap of each kind.

A one-site gap that no cell fills is therefore clean in the FEOL and Metal1 rules. Between two logic cells the pSD stays 0.32 apart and their NWell overhangs (0.24 each) meet, so the NWell is one shape. Between a logic cell and a TAP the pSD keeps 0.51 from the TAP's NWell tie and the NWell is again one shape. The Metal1 rails are broken over the gap, so a block must join them with its own followpins.

## Access points

An access point of a pin is a pair of a Metal2 track x and a Metal1 track y where a Via1 can land on the pin. It counts only if all of the following hold:

- the via cut lies on the pin's own Metal1,
- its Metal1 enclosure, in either orientation, keeps M1.b from every Metal1 of another net and 0.09 from the cell's left and right sides,
- its Metal2 enclosure keeps M2.b from any Metal2 of another net in the cell.

On tracks 1 and 6 only the orientation with the 0.05 end caps along x fits, because the other one comes within 0.145 of the rail.

pixgen counts the access points of every pin, prints the counts, and fails when a signal pin has fewer than 2. A router may find more than pixgen counts, because it can also extend Metal1 past the pin.

The access study in tests/test_access_drc.py checks the count against the kit's DRC. It places TAP, INV_X1 and TAP 21 times in one layout and gives each copy one Via1 landing with its Metal1 enclosure and a Metal2 stub. The figures below come from that test as `make check` runs it.

| landing on INV_X1 | landings | DRC result |
|---|---|---|
| every access point pixgen counts, in each accepted orientation | 12 | clean |
| pin Y on tracks 1 and 6, end caps along y | 2 | M1.b, 0.145 to the rail |
| pin Y on tracks 1 and 6, end caps along x | 2 | clean |
| on track or 0.005 off it, 0.180 from a foreign shape | 2 | clean |
| 0.005 or 0.010 off track, 0.175 from a foreign shape | 2 | M1.b |

The track 1 and 6 landings with end caps along x are legal, but pixgen does not count them, because the via cut there runs past the end of the Y strap. pixgen's count for INV_X1 (A 2, Y 4) is therefore a lower bound.

A second count reads the access points off the drawn GDS, so that pixgen's own count can be checked against the layout it writes. scripts/count_access.py takes the cell width from the prBoundary and traces the net of every pin from its Metal1.text label through Metal1, Via1 and Metal2. The three conditions above become KLayout region operations:

- the cut must lie inside the pin's Metal1,
- each enclosure gets a Euclidean separation check against the Metal1 or Metal2 of other nets,
- the Metal1 enclosure must lie inside the side keep-out.

Metal1 that meets a pin only through GatPoly or Activ is taken as another net, as the kit's M1.b check takes it. The script fails on a GDS it cannot read, on a cell without a prBoundary and on a pin label that sits on no Metal1.

tests/test_count_access.py runs pixgen (build/cmake/pixgen, or the binary named by PIXGEN) on INV_X1 and NAND2_X1 and compares the points it prints with the second count on the GDS it wrote. With pixgen built at commit 9f207e3 both counts give the same points for every signal pin:

| cell | pin | pixgen | count_access.py | points (um) |
|---|---|---|---|---|
| INV_X1 | A | 2 | 2 | (0.72, 1.26) (1.20, 1.26) |
| INV_X1 | Y | 4 | 4 | (0.24, 0.84) (0.24, 1.26) (0.24, 1.68) (0.24, 2.10) |
| NAND2_X1 | A | 2 | 2 | (0.72, 0.84) (0.72, 1.26) |
| NAND2_X1 | B | 2 | 2 | (1.20, 1.26) (1.68, 1.26) |
| NAND2_X1 | Y | 6 | 6 | (0.24, 0.84) (0.24, 1.26) (0.24, 1.68) (0.24, 2.10) (0.72, 1.68) (1.20, 1.68) |

## Checks on reading

pixgen and pixenum refuse a template value that has no meaning and name the file, the line and the key. Every length must lie on the manufacturing grid, and the values must also meet these limits.

| keys | limit |
|---|---|
| grid, site width and height, rail width, Metal1 and Metal2 pitch, Metal2 width, gate length, pad, the widths and same-layer spaces among the rules (act_b, gat_b, cnt_a, cnt_b, m1_a, m1_b, v1_a, v1_b, m2_b), TAP pitch and NWell tie height | above zero |
| heights above the VSS edge: first Metal1 track, NMOS and PMOS Activ edges, split, contact row, top of TAP's pSD | above zero and below the site height |
| Metal2 offset, NWell and pSD overhangs (sides and top), pad offset, edge clearances, the enclosures, end caps and spaces to another layer among the rules, TAP's tie and pSD insets | zero or more |
| least areas m1_d and m2_d, placer.cpsat_time | above zero |
| Metal1 track count, TAP sites, placer.max_fingers, rlimit and candidates, every router count and cost, access.min_points | at least 1 |
| placer.seed, placer.extra_sites | at least 0 |

The NMOS and PMOS Activ edges must also leave room for a finger. A syntax error is reported as file:line:column with the parser's description.
