# Cell routing

pixgen routes every logic cell itself, so a cell source holds only the cell's name, pins and function.
The router (src/route.cpp) works on a grid of Metal1 and Metal2 positions whose every element is legal
by construction, negotiates between nets until no two elements of different nets come too close, and
then grows each signal pin until it has the template's least number of access points. All costs and
counts are in the `[router]` table of tech/template.toml.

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

Pieces of one net that come closer than M1.b without touching are joined by a fill where they line
up, and a last check in pixgen refuses any remaining space fault and any net left in several pieces.

## Negotiation

Nets with more pieces are routed first, then by name. Each net is joined piece by piece with Boost
Graph's Dijkstra search from everything it already holds to the nearest piece not yet joined. An
element costs its length in nm (a Via1 `via_cost`), plus `present_cost` times the round for every other
net that holds a conflicting element, plus its history, which grows by `history_cost` in every round it
ends in conflict. The search order and every tie-break are fixed, so a run is repeatable.

Routing runs in two phases of up to `iterations` rounds each. The first allows Metal1 only. The second,
which runs only when the first cannot finish, adds Via1 and Metal2 at `metal2_cost` per nm, because
every Metal2 segment in a cell takes access points from the block router. A net that no phase can join
is an error that names the cell and the net.

A VDD or VSS strap can give up the contacts nearest the split. The part of the strap that holds its
contact nearest the rail is fixed, and the rest can be crossed at `strap_cost` per element. pixgen then
draws the strap again with as many contacts as keep M1.b from the crossing metal. The Y wire of
NAND2_X1 on track 4 passes under the left VDD strap this way, which keeps two of its three contacts.

## Pin access

After the nets are joined, each signal pin with fewer than `access.min_points` access points grows along
Metal1 from its own metal to the nearest Metal2 track crossing, through elements that no other net holds.
A step is kept only when it adds an access point to the pin and takes none from another pin, and at most
`access_paths` steps are tried per pin. A pin left short is an error naming the cell and the pin.

## Choosing the placement

pixgen routes every placement of the least width that z3 returns, up to `placer.candidates`. Besides the
columns and flips, z3 chooses on which side of its gate each pad lies, and its optimiser moves each pad
as far from its gate as the rules allow before packing the gates to the left. Of the placements that
route, pixgen keeps the one with the most access points on its worst signal pin, then the most in total,
then the fewest Metal2 shapes and then the least routed area. When none routes, the next width is tried,
up to `placer.extra_sites` past the least. pixgen prints the kept width beside the model's least width,
the placements routed and the access points of every pin.

| cell | sites (least) | placements routed | with Metal2 | kept | access points |
|---|---|---|---|---|---|
| INV_X1 | 3 (3) | 21 of 32 | 19 | 29 | A 2, Y 4 |
| NAND2_X1 | 4 (4) | 3 of 16 | 0 | 15 | A 2, B 2, Y 3 |

The figures come from `build/cmake/pixgen --template tech/template.toml --cell cells/NAME`, and each cell
takes 0.4 s. Both kept placements use Metal1 only. INV_X1 keeps one column with the pad moved right and
draws the same Metal1 as its fixed routing did before, with the gate contact cover now inside the A wire. scripts/count_access.py counts the access points again from
the written GDS with KLayout region checks, and tests/test_count_access.py requires both counts to give
the same points for every pin of both cells.

## Limits

- MUX2_X1 (tests/cases/placement/MUX2_X1) does not route at 9 to 11 sites. Most placements fail because
  a gate contact cover has no legal grid node, with a strap of another net too close to the 0.26 wide
  node on the contact row. Its placement study still draws it without routing.
- Gate contacts are entered on the contact row only. A vertical cover, which is 0.10 narrower, is used
  by the unrouted drawing but not offered to the router.
- A pin grows only to the least count. More access points would need a pin-by-pin objective inside the
  router, and the only choice between higher counts is the choice of placement.
