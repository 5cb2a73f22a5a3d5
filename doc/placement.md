# Placement model

The placer puts every transistor finger of a cell into one of two rows (PMOS over NMOS) and chooses
the column order, the pairing of NMOS and PMOS fingers into columns, the flip of every finger and the
position of every gate pad. It minimises the cell width in sites. pixgen solves the model with z3, and
pixenum enumerates it with its own code, so the two must read this note the same way. Every length
below comes from tech/template.toml. All positions are in nm and lie on the 5 nm manufacturing grid.

## Fingers

A device whose width exceeds its row's finger limit (0.72 for NMOS, 1.06 for PMOS) is folded. Its
finger count is the least n, not below the schematic's ng, for which w/n is within the limit. Every
finger is w/n wide, and a finger width off the manufacturing grid is an error that gives the CDL file
and line, the device, its width and n. pixgen also refuses a gate net that is neither a port nor the
source or drain of some device, because nothing would drive it. A finger has a gate net and two diffusion
terminals. Unflipped, the source is on the left and the drain on the right. Flipped, the two swap.

## Columns

The fingers sit in an ordered list of columns. Each column holds one NMOS finger, one PMOS finger or
both, and both only when their gate nets are equal, because they share one vertical poly line. Column
k has its gate centre at X(k) and its poly pad centre at P(k), both on the contact row.

Two fingers are neighbours when they are in the same row and no finger of that row lies in a column
between them. Neighbours in adjacent columns share one diffusion when the terminals that face each
other are the same net. All other neighbours are separated by a diffusion break. A shared diffusion is
left without a contact when its net is not a port, drives no gate and has exactly these two terminals
in the whole cell (the series node of NAND2_X1). Every other diffusion is contacted, row ends included.

## Pitch rules

| between | least X(right) - X(left) | value |
|---|---|---|
| any two adjacent columns, gate nets equal | gate length + Gat.b | 310 |
| any two adjacent columns, gate nets differ | pad + Gat.b | 480 |
| neighbours sharing a contacted diffusion | gate length + 2 Cnt.f + Cnt.a | 510 |
| neighbours sharing an uncontacted diffusion, gate nets equal | gate length + Gat.b | 310 |
| neighbours sharing an uncontacted diffusion, gate nets differ | pad + Gat.b | 480 |
| neighbours across a diffusion break | gate length + 2 (Cnt.f + Cnt.a + Cnt.c) + Act.b | 1020 |

A break between neighbours that are not in adjacent columns spans the columns between them, which hold
fingers of the other row only.

Every length in this note and the site width must be a whole number of manufacturing grid steps (5 nm).
Lengths that take half the pad or half the gate length are summed before the check, so no half is
rounded away. A length that fails is an error that names the cell and the length, in pixgen, pixenum
and CP-SAT alike. The z3 model holds every position, pitch and the width in grid steps, so that no
answer can fall between grid points where the objective is flat. With positions in nm, z3 put a pad of
FLAT_X1 (tests/cases/placement/FLAT_X1, held apart from the next pad by the pad-to-pad rule) at 906 nm.
pixenum keeps nm, because every position it makes is a sum of the checked lengths. A gate position off
the grid is never admitted. The z3 optimiser packs with its elim_01 option off, because in grid steps it
expands integers of small range into Booleans and packing INV_X1 then cost 54,104,330 of z3's count
against 150,969.

## Gate pads

Every column has one pad, 0.30 square, centred on the contact row. For every column k and every other
column j:

- |P(k) - X(k)| <= pad_offset_max (215);
- |P(k) - X(j)| >= pad/2 + Gat.b + gate length/2 (395), because every poly line crosses the contact row;
- |P(k) - P(j)| >= pad + Gat.b (480).

The middle pad of three gates keeps 395 from both outer gate lines, so any three neighbouring columns
need 790 across the two gaps. This binds where the pitch rules sum to less: three gates of one net in
series sum to 620 by pitch, and two of one net beside a third of another net sum to exactly 790.

## Width

Every column that holds a finger keeps X >= gate length/2 + Cnt.f + Cnt.a + Cnt.c + the Activ edge
clearance (510) from the left edge, and the same from the right edge W. Every pad keeps
P >= pad/2 + the GatPoly edge clearance (240), and the same from W. The width is W = sites x 480, and
the model minimises the sites.

## Agreement

pixenum (src/pixenum.cpp) enumerates the same model with its own folding, width and pad code and shares
only the readers with pixgen. It tries every pairing and every column order, and for each order finds
the best flips exactly by dynamic programming, keeping every state that no other state beats in the
last gate, pad and row positions. A prefix is dropped only when a proven lower bound of its width is
past the best width found. CP-SAT solves the model a third way, from a problem file that pixgen writes
(next section).

`make agreement` runs `pixgen --minimum`, CP-SAT and pixenum on INV_X1, NAND2_X1, MUX2_X1 and STACK8, and
fails unless all three give the same sites. A missing or garbled answer from any of them fails as well.
When two agree and the third differs, the verdict names the odd one (for example "MUX2_X1: z3 narrower
than CP-SAT and pixenum (7 against 9 sites)", which the planted fault drop_diffusion_sharing gives), and
when all three differ it names the three figures.

STACK8 (tests/cases/placement/STACK8) is an inverter whose pull-down is eight NMOS in series on A. Its
seven inner nodes are uncontacted, so the gate pitch alone would allow 8 sites, and only the pad rules
hold it to 9. It is the agreement cell in which the pad-to-pad rule binds. With that rule dropped from
the z3 model, or halved, z3 gives 8 sites against 9 while the other three cells still agree.

| cell | sites | z3 rlimit | z3 time | CP-SAT status | CP-SAT deterministic time | CP-SAT time | pixenum least width | orders visited | pixenum time |
|---|---|---|---|---|---|---|---|---|---|
| INV_X1 | 3 | 1,690 | 0.03 s | OPTIMAL | below 0.0001 | 0.01 s | 1020 nm | 3 | below 0.01 s |
| NAND2_X1 | 4 | 21,923 | 0.03 s | OPTIMAL | 0.0016 | 0.03 s | 1530 nm | 2 | below 0.01 s |
| MUX2_X1 | 9 | 97,739,071 | 12.8 s | OPTIMAL | 0.79 | 2.5 s | 4080 nm | 239 | 0.07 s |
| STACK8 | 9 | 11,547,947 | 1.9 s | OPTIMAL | 0.87 | 2.0 s | 4210 nm | 16 | below 0.01 s |

The figures come from `$PYTHON_EXE scripts/agreement.py` on these four cells on 2 cores. z3's time on
MUX2_X1 is almost all the proof that 8 sites cannot hold it. With the model in grid steps that proof
costs 97.7 M of z3's count at seed 1 against 50.6 M in nm, and seeds 2 to 4 cost 39 M to 68 M, so the
rise is the search's variance. The limit of one call is 200 M. The CP-SAT time runs from reading the
problem file to the answer and leaves out the start of Python.

`make agreement` also solves every cell of the routing suite (tests/cases/routing) with z3 and CP-SAT,
but not pixenum, which is too slow there, and prints a second table. A suite cell on which the two
disagree, or on which either fails, is printed as a listed miss (a line starting "miss:") and does not
fail the step. A suite folder that is missing, holds no cell or holds a cell without its two files fails
the step before anything is solved.

A suite cell that is also named on the command line is not solved twice. MUX2_X1 of the suite and of
tests/cases/placement differ only in the CDL title line, which pixgen reads as a comment, so the suite
table shows the z3 and CP-SAT figures of the named cell, and its verdict or miss comes from them. The
figures are shared only when the names and the cell.toml files are the same and the CDL files are the
same below a title line that pixgen reads as a comment (one that starts with * and is not *.PININFO).

## CP-SAT

`pixgen --dump-problem FILE` writes the placement problem of a cell as JSON and draws nothing.
solver/cpsat_place.py reads it and minimises the sites with OR-Tools CP-SAT. Its encoding is written
from this note, not from the code of pixgen or pixenum, and it derives every pitch, pad distance and
edge clearance above from the raw rules in the file. All lengths in the file are in nm.

| key | contents |
|---|---|
| cell | cell name |
| grid | manufacturing grid (5) |
| max_sites | upper bound of the search, the width with every finger in a column of its own at the widest pitch |
| cpsat_time | deterministic time limit, from `placer.cpsat_time` |
| rules | site width, gate length, Gat.b, Cnt.a, Cnt.c, Cnt.f, Act.b, pad, pad_offset_max, and the Activ and GatPoly edge clearances |
| nets | name, whether it is a port and whether it drives a gate |
| fingers | device, fold, nmos or pmos, gate, source, drain and width, after folding |

The solver finds the uncontacted nets itself from the net list and the fingers' terminals. Positions
are integers in grid steps, as in the z3 model. Each finger has a column and a flip, and each column a gate and a pad
position. The fingers of a row form one path (a circuit constraint through a start node) along rising
columns, so a finger's successor on the path is its right neighbour, and the pitch of each such pair
follows from the two flips and whether the columns are adjacent. Every pad takes a side of every other
gate line and pad, one Boolean per pair. Fingers of one row with the same nets are kept in list order,
because swapping them changes nothing.

The solve uses one worker, random seed 1 and `max_deterministic_time` from the file (`--time`
overrides it). Only OPTIMAL counts. FEASIBLE, UNKNOWN, INFEASIBLE and MODEL_INVALID print the status
and the deterministic time used and exit 1, because a feasible width that happens to equal z3's would
otherwise pass as agreement. MUX2_X1 with a limit of 0.5 is such a case, with 9 sites found and 8 not
yet refuted. Before the result line is printed, the placement found is checked once more against the
rules in plain Python, so that a loose encoding cannot report a width the model does not allow. A
missing or garbled file, a finger on a net that the net list lacks, or a rule that puts a derived
length off the grid fails with a message, the last one naming the cell. The limit of 30 is about 38 times what MUX2_X1 needs.

## Drawing

pixgen first proves the least width with a plain z3 solver: every narrower width is refuted before the
first one that holds is accepted. An unknown answer or an exhausted rlimit count is an error that names
the cell, and nothing is written. It then asks z3 for the placements of that width, up to
`placer.candidates`. Each new answer first takes a column order not found before, with the mirror of
every order found blocked too, because placements that differ only in their flips mostly route alike.
When the orders run out, the flips of the orders found are tried. z3's optimiser then moves every pad as
far from its gate as the rules allow, on its side, and packs the gates to the left, so that equal
choices give equal drawings. Every placement is drawn and routed, and the choice among the routed ones
is described in the routing note (doc/routing.md).

When no placement of the least width routes, pixgen tries up to `placer.extra_sites` (3) more sites, and
there the placements are asked for in two other ways.

- The optimiser first makes the least distance between neighbouring gate columns as large as it can,
  and only then packs to the left. Packed to the left alone, every added site lay past the last column,
  where no wire needs it. For NAND2_X1 at 6 sites the two columns stand 2.88 - 2 x 0.51 = 1.86 um
  apart, at the edge rule on both sides (Place.WiderPlacementsSpreadTheColumns).
- The placements that keep every series net (a net of two source or drain terminals, no gate and no
  port, such as n0 of MUX2_X1) as one shared diffusion come before those that split it with a diffusion
  break, each group in the order above (Place.WiderPlacementsKeepSeriesNetsFirst). A split series net
  takes a contact on each side and a wire of its own. In a local run with the columns spread but without
  this order, the first placements that z3 returned for MUX2_X1 at 10 to 12 sites split n0, n1, p0 or
  p1, and no placement routed up to 13 sites.

At the least width the order is z3's alone, and the rule for series nets is not even written into the
context there. Every expression made in z3's context can change the order in which it finds placements,
and with that rule written, HITLATCH_X1 of the routing suite no longer had its one routable placement
among the first 64 at 9 sites (a local run of pixgen on that case). Spreading the columns at the least
width would redraw NAND2_X1 (4 of its 4 placements route that way, against 2, with B on other points),
and that change was not taken here.

The drawing then slides each pad along the contact row to the grid position, within the rules of the
section on gate pads, that gives its gate contact the most ways out: up past the PMOS straps of other
nets, down past the NMOS ones, or a Via1 on a Metal2 track within 25 nm. Ties keep the position nearest
to z3's. Pushed to its limit, a pad often sits right over the contact column of the next diffusion, and
with the neighbouring pads 0.48 away along the row its contact could not be reached at all. A placement
that does not route this way is drawn and routed once more with the pads free to sit beside signal
straps, which routing can cut back. Neither way routes every case of the routing suite that the other
does (HITLATCH_X1 routes at its least width only the second way, OR2_X1 and AOI21_X1 are a site narrower
the first way, in local runs of the suite's cells), and the second way costs a second routing of each
placement that fails the first.

A few drawing details matter for DRC.

- A shared contacted diffusion has its contact centred between the two gates. A wider finger beside a
  narrower one stops Gat.d short of the narrower finger's gate line, because that line runs past the
  narrower Activ, and only the common band reaches the contact.
- An NMOS and a PMOS contact of one net at the same x share one strap through the contact row, unless
  that strap would come closer than M1.b to the gate contact cover of another net. Then the two straps
  are drawn apart and the router joins them. Otherwise a strap ends M1.b short of a Via1 landing on the
  contact row.
- A signal strap within a Via1 landing's half width of a Metal2 track takes in that landing.
- A signal strap that holds no Metal1 track (one contact of a 0.60 NMOS lies between tracks 1 and 2)
  reaches along its diffusion to the nearest track, because the router lands only on tracks.
- Every strap that is not joined through the row keeps its contact nearest the rail, and gives up the
  others where routing of another net crosses it. A VDD or VSS strap keeps its Metal1 to the rail. A
  signal strap that is crossed keeps that one contact alone, covered along x and not along y, so that it
  blocks only track 1 (NMOS) or track 6 (PMOS). With its Metal1 end caps along y the contact would come
  0.165 from the next track, inside M1.b.
- A piece of one net's Metal1 or Metal2 below M1.d (0.09 um2) or M2.d (0.144 um2), such as a gate contact
  cover with a Via1 landing or one hop of Metal2, is lengthened along its wire by the fewest grid steps
  that keep the space rule.
- pixgen refuses to write a cell with a shape or label off the 5 nm grid, with an error that names the
  cell, the layer and the box.

## Study

The study checks that the least-width placement of each agreement cell can be drawn, and that MUX2_X1 is
clean when it is routed. INV_X1 and NAND2_X1 are taken as `make cells` draws them (build/gds), because
pixgen routes these cells at their least width. MUX2_X1 (tests/cases/routing/MUX2_X1) is taken twice.
The routed cell is the one that the routing suite drew at the least width that routes (12 sites, against
its least width of 9), so that CI routes MUX2_X1 once. The study draws the first placement of the least
width alone, with `--placement-only`: diffusion, gate poly and pads, contacts, pSD and NWell, and Metal1
only as the straps over diffusion contacts and small covers over gate contacts. Each drawing is placed
between two TAP cells in its own row, the rows are stacked 30 um apart and the kit's run_drc.py runs once
over the stack in flat mode. Every marker goes back to its row by its y position, and a marker that lies
in no single row fails the study.

- Every rule the runner runs counts and none is waived: the FEOL and BEOL tables, the extra rules of
  sg13g2_maximal, forbidden layers, off-grid, angle and pin checks. Only `--no_density` is given,
  because the density rules judge a whole chip's fill and give one marker over the whole layout.
- The runner must leave a finished log of every part and a report that names the rules we rely on
  (Gat.b, Gat.d, Cnt.a, LU.a, M1.b, M1.d and others). A missing log or report fails the study.
- The routing suite's run of MUX2_X1 must have read the pixgen, template and case files in use now, by
  the sha256 of each that the suite records per case, and its GDS must be the one it recorded.
  A missing, unfinished, garbled or stale run fails the study, and `make routing-suite` writes it again.
- INV_X1, NAND2_X1 and the unrouted MUX2_X1 placement must be `pixgen --minimum` sites times 0.48 um
  wide, where the figure for MUX2_X1 comes from the suite's run. The routed MUX2_X1 must be as wide as
  the drawn width that the suite's layout run printed and reported, which is no less than the least
  width.
- INV_X1, NAND2_X1 and the routed MUX2_X1 must show no marker. The unrouted placement must show M1.d and
  nothing else: without routing, a gate contact's Metal1 can only be a small cover, because the pads leave
  no room to grow it along the contact row and the straps leave none across it.

A negative case proves that the study can fail. On a copy of the unrouted MUX2_X1 placement, the pad
nearest to another column's gate line is moved with its contact and Metal1 cover until it sits one grid
step (5 nm) inside Gat.b. The copy must show Gat.b between that pad and that line, and no other rule that
the unrouted placement does not already show.

| row | sites | markers |
|---|---|---|
| INV_X1 | 3 | none |
| NAND2_X1 | 4 | none |
| MUX2_X1, routed | 12 | none |
| MUX2_X1, first placement of 9 sites, unrouted | 9 | M1.d on the seven gate-contact covers that stand alone (0.16 x 0.26 um), and on the NMOS strap of X, drawn apart from its PMOS strap beside a pad (0.21 x 0.26 um) |

The verdicts come from tests/test_placement_drc.py in the clean-clone CI run of commit a7340f6. The
places of the M1.d markers on the unrouted placement were read in an earlier run of the study
(`$PYTHON_EXE -m pytest -q -rx --runxfail tests/test_placement_drc.py`), on the same placement, which
this commit did not change. An earlier run of the study found Gat.d on fingers of unequal width, which
the drawing rule above fixed.
