# Cell routing

pixgen routes every logic cell itself, so a cell source holds only the cell's name, pins and function.
The router (src/route.cpp) works on a grid of Metal1 and Metal2 positions whose every element is legal
by construction, negotiates between nets until no two elements of different nets come too close, and
brings each signal pin to the template's least number of access points, moving other nets where the pin
cannot grow past them. All costs and counts are in the `[router]` table of tech/template.toml.

## Grid

The grid has stations along x: the Metal2 tracks at the site centres, the contact columns of the
diffusion straps and the gate pads. Every Metal1 track 1 to 6 has a node at every station.

| element | drawn as | width |
|---|---|---|
| Metal1 node at a Metal2 track | Via1 landing, end caps along x | 0.29 x 0.21 |
| Metal1 node at a contact column | strap width | 0.16 x 0.21 |
| Metal1 node at a gate pad | gate contact with its M1.c1 end caps along x | 0.26 x 0.21 |
| Metal1 along a track | between two neighbouring stations | 0.21 high |
| Metal1 across tracks | at any station, to the next track | 0.21 at a Metal2 track, 0.16 elsewhere |
| Via1 | at a Metal2 track, on any Metal1 track | 0.19 cut |
| Metal2 | along a Metal2 track, to the next Metal1 track | 0.20 wide, 0.05 end caps |

Every element is checked once against the cell's fixed Metal1 of other nets (rails, straps and gate
contact covers): an element closer than M1.b (M2.b on Metal2) to any of them is never offered to that
net, and neither is Metal1 within 0.09 of a cell side. Two elements conflict when their shapes are
closer than the space rule of their layer, and the negotiation only ends when no element of one net
conflicts with an element of another. This covers the keep-out of 0.18 from a Via1 landing on the
contact row and M1.c1 at strap ends, because both are distances between drawn shapes. A Via1 on track 1
or 6 is always drawn with its Metal1 end caps along x, which keeps 0.185 from the rail (DR7).

Pieces of one net that come closer than M1.b side by side are joined by a fill. A fill narrower than
M1.a is drawn only where the net's own metal beside it makes up the width. The last check in pixgen
merges the metal of each net and layer. Two edges that face each other across an unfilled space closer
than M1.b (M2.b on Metal2), side by side or corner to corner, are refused as a notch, also where the two
pieces are joined through other metal. Corners that meet in line leave a space of no width and are
refused too, while edges that meet at an inside corner never face each other. The check also refuses a
shape without area, every space fault between nets and any net left in several pieces.

## Negotiation

Nets with more pieces are routed first, then by name. Each net is joined piece by piece with Boost
Graph's Dijkstra search from everything it already holds to the nearest piece not yet joined. Every
grid vertex has two search states, entered along the tracks or across them, and a turn from one to the
other costs `bend_cost`. An element costs its length in nm (a Via1 `via_cost`), plus `present_cost`
times the round for every other net that holds a conflicting element, plus its history, which grows by
`history_cost` in every round it ends in conflict. The turn cost of 1 is less than one 5 nm step of
wire, so it only decides between paths of equal length, which the order of the search decided before.
A staircase could then be taken where an L-shaped path of the same length exists, and its end could
come 83 nm diagonally from the net's own strap, a notch that no fill closes. The search order and every
remaining tie-break are fixed, so a run is repeatable.

Routing runs in two phases of up to `iterations` rounds each. The first allows Metal1 only. The second,
which runs only when the first cannot finish, adds Via1 and Metal2 at `metal2_cost` per nm, because
every Metal2 segment in a cell takes access points from the block router. A net that no phase can join
is an error that names the cell and the net.

Every strap that is not joined through the contact row can give up the contacts nearest the split. The
part of the strap that holds its contact nearest the rail is fixed, and the rest can be crossed at
`strap_cost` per element. pixgen then draws a VDD or VSS strap again with as many contacts as keep M1.b
from the crossing metal. A signal strap that is crossed keeps only its contact on track 1 (NMOS) or
track 6 (PMOS), covered along x, so that track 2 stays open across the NMOS row and tracks 4 and 5
across the PMOS row. Before this, every NMOS signal contact blocked both NMOS tracks, because a contact
with end caps along y cannot keep M1.b from the rail and from the next track at once.

## Pin access

After the nets are joined, each signal pin with fewer than `access.min_points` access points grows along
Metal1 from its own metal to the nearest Metal2 track crossing, through elements that no other net holds.
A step is kept only when it adds an access point to the pin and takes none from another pin, and at most
`access_paths` steps are tried per pin.

A pin that growth leaves short takes its next point from the routing. The search runs again from the
pin's metal with other nets' elements priced as in negotiation (`present_cost` for each net,
`strap_cost` for each element that cuts back a strap), to the cheapest Metal2 track crossing that is not
yet an access point of the pin. That crossing becomes a terminal of the pin's net. Every net is
negotiated again, Metal1 first and then with Metal2, and every pin grows again. The step is kept when the
pin gains a point and no other pin falls below what it had or, where it had more, below
`access.min_points`. Otherwise the routing before the step is restored and the crossing is not tried
again for that pin. At most `access_reroutes` (8) crossings are tried per pin. A pin of one fixed piece
that reaches no new crossing even past other nets fails at once, because only fixed metal decides that.
A pin left short is an error naming the cell and the pin.

## Choosing the placement

pixgen routes every placement of the least width that z3 returns, up to `placer.candidates`, column
orders first and then their flips (placement note, section on drawing). Of the placements that route,
pixgen keeps the one with the most access points on its worst signal pin, then the fewest Metal2 shapes,
then the most access points in total and then the least routed area. Metal2 comes before the total,
because a placement that Metal1 alone can route must not give way to one that reaches more points over
Metal2. With the total first, INV_X1 took a two-column placement with Y joined on Metal2, and its input
capacitance rose by 7% (2.964 to 3.170 fF at tt, in a local run of `make views`). When none routes, the
next width is tried, up to `placer.extra_sites` (3) past the least. There the columns are spread over the
width and the placements that keep every series net in one diffusion come first (placement note, section
on drawing). pixgen prints the kept width beside the model's least width, the placements routed and the
access points of every pin.

| cell | sites (least) | placements routed | with Metal2 | kept | access points |
|---|---|---|---|---|---|
| INV_X1 | 3 (3) | 9 of 12 | 6 | 8 | A 2 (0.72 and 1.20 on track 3), Y 4 (x 0.24, tracks 2 to 5) |
| NAND2_X1 | 4 (4) | 2 of 4 | 0 | 2 | A 2 (0.72 on tracks 2 and 3), B 2 (1.20 and 1.68 on track 3), Y 6 |
| MUX2_X1 | 12 (9) | 2 of 64 | 2 | 21 | A0 2 (3.60 and 4.08 on track 3), A1 2 (2.64 on tracks 3 and 6), S 2, X 4 |

The figures of INV_X1 and NAND2_X1 come from `make cells`, those of MUX2_X1
(tests/cases/placement/MUX2_X1) from a local run of pixgen on it (6 Metal2 shapes, 243 s on one core).
The kept placements of INV_X1 and NAND2_X1 use Metal1 only. INV_X1 is drawn as before, except that its
pad sits 30 nm further left. scripts/count_access.py counts the access points again from
the written GDS with KLayout region checks, and tests/test_count_access.py requires both counts to give
the same points for every pin of both cells.

## Routing suite

`make routing-suite` (scripts/routing_suite.py, a CI step) runs pixgen on 18 static cells of 2 to 12
devices in tests/cases/routing, written from their truth tables, and the kit's DRC, LVS and abutment on
every case that routes, through `signoff run signoff/routing_suite.toml --only drc,lvs,abutment`. The
suite is a score. A case that does not route, is drawn wider than its least width or fails a deck is a
listed miss, and only a run that cannot be judged (a signoff error, a missing or garbled report, a routed
case absent from it) fails the step. reports/routing_suite.md holds the table of a CI run.

Each case gets a folder in build/routing_suite with pixgen's JSON report and log of both runs (minimum
and layout), and its GDS and LEF go to the gds and lef folders beside it. A case folder ends with
record.json, written after both runs, which holds the sha256 of the pixgen binary, the template and every
file of the case, and of the GDS and LEF that were written. The placement study takes the routed MUX2_X1
from there and fails when the record is missing or differs from the files in use.

In the two-core clean-clone CI run of commit a1b1808, 16 of the 18 cases route and all 16 are clean in
the kit's DRC, LVS and abutment. MUX2_X1 routes at 12 sites, OAI22_X1 at 8, XOR2_X1 and XNOR2_X1 at 10
(two past their least width) and AOI22_X1 at 7 (one past). HITLATCH_X1 still routes at its least width
of 9 sites, against 15 for sg13g2_dlhrq_1. EBUFN_X2 and DLHQ_X1 do not route at any width up to 3 past
their least, and BUF_X2, AND2_X1, AOI21_X1 and OAI21_X1 are drawn one site past their least width. Up to
commit a4f33c7 the abutment check failed pSD.a where two logic cells meet corner to corner across a row
boundary with TAP cells in the other two corners. The template now closes that junction (template notes,
section Row junctions).

XNOR2_X1 had failed LVS in the run that first routed it, because its netlist named the NAND output y
beside the output Y, and SPICE reads the two as one net. The case now names it nab, and the CDL reader
refuses two nets that differ only in case (Cdl.NetsDifferingOnlyInCase).

## Limits

- MUX2_X1 (tests/cases/placement/MUX2_X1) routes at 12 sites (16.93 um2), three past its least width of
  9 and two past the 10 sites of sg13g2_mux2_1 (18.14 um2 at 3.78 um). At 9 to 11 sites each placement
  ends with A0 or A1 short of access points, or with nets still crowding each other after 40 rounds (m
  against S, SN or X most often). In a local run with `placer.candidates` raised to 256, none of 256
  placements routed at 10 sites or at 11. At 12 sites only 2 of the 64 placements route, so the result
  hangs on z3's order: with the series rule written as an equal expression of another shape, none of the
  first 64 placements at 12 sites routed (a local run). The routing suite (reports/routing_suite.md)
  names the other cases that miss.
- The PMOS row has two tracks free past cut-back straps (4 and 5) and the NMOS row one (2). Track 3 holds
  the gate pads, and Metal2 runs only along its own tracks, so cells of 10 or more devices run short of
  horizontal room.
- Gate contacts are entered on the contact row only. A vertical cover, which is 0.10 narrower, is used
  by the unrouted drawing but not offered to the router.
- A pin grows only to the least count. More access points would need a pin-by-pin objective inside the
  router, and the only choice between higher counts is the choice of placement.
- A diagonal notch within a net is never filled. The turn cost makes it rarer, and the last check
  refuses it.
- The access count treats a whole strap that may still be cut back as metal of another net, so a crossing
  beside it is not counted until the strap is drawn again.
