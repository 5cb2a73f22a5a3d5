import argparse
import collections
import pathlib
import sys
import tomllib

import klayout.db as db

SITE = 0.48
ROW_HEIGHT = 2.94
TAP_SITES = 2
INV_SITES = 3
TAP_PITCH = 75                         # 36 um between TAP origins
FILL_NAME = "TAPROW_FILL"
STACK_NAME = "TAPROW_STACK"
POLICIES = ("left", "both")
LATCHUP_REACH = 20.0                   # LU.a and LU.b
PAIR_GAP = 30.0                        # empty space between stacked row pairs

# LAYERS
METAL1 = (8, 0)
NWELL = (31, 0)
PSD = (14, 0)
BOUNDARY = (189, 4)

# FRAME
TEMPLATE = tomllib.loads((pathlib.Path(__file__).resolve().parents[3] / "tech" / "template.toml").read_text())
RAIL_WIDTH = TEMPLATE["rails"]["width"]
WELL_SPLIT = TEMPLATE["wells"]["split"]
NWELL_OVERHANG = TEMPLATE["wells"]["nwell_overhang"]
PSD_OVERHANG = TEMPLATE["wells"]["psd_overhang"]
PSD_OVERHANG_TOP = TEMPLATE["wells"]["psd_overhang_top"]


class RowError(Exception):
    pass


# TAP SITES
def tap_sites(length, policy):
    if length < TAP_SITES:
        raise RowError(f"row of {length} sites is shorter than a TAP ({TAP_SITES} sites)")
    if policy == "left":
        return list(range(0, length - TAP_SITES + 1, TAP_PITCH))
    if policy == "both":
        span = length - TAP_SITES
        if span < TAP_SITES:
            return [0]
        gaps = -(-span // TAP_PITCH)
        return [i * span // gaps for i in range(gaps + 1)]
    raise RowError(f"unknown policy '{policy}', expected one of {', '.join(POLICIES)}")


# ROW CONTENTS
def row_slots(length, policy):
    """Left-to-right (site, kind, sites) for every instance of one row."""
    taps = tap_sites(length, policy)
    slots = []
    site = 0
    for stop in taps + [length]:
        while stop - site >= INV_SITES:
            slots.append((site, "inv", INV_SITES))
            site += INV_SITES
        if stop > site:
            slots.append((site, "fill", stop - site))
            site = stop
        if stop < length:
            slots.append((stop, "tap", TAP_SITES))
            site = stop + TAP_SITES
    return slots


# CELL INPUT
def load_cell(layout, path, name, sites):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RowError(f"no GDS at {path}")
    source = db.Layout()
    try:
        source.read(str(path))
    except RuntimeError as error:
        raise RowError(f"cannot read {path}: {error}") from error
    if abs(source.dbu - layout.dbu) > 1e-12:
        raise RowError(f"{path} has dbu {source.dbu}, expected {layout.dbu}")
    cell = source.cell(name)
    if cell is None:
        raise RowError(f"{path} has no cell {name}")

    boundary = cell.bbox_per_layer(source.layer(*BOUNDARY))
    expected = db.DBox(0, 0, sites * SITE, ROW_HEIGHT).to_itype(source.dbu)
    if boundary != expected:
        raise RowError(f"{name} in {path} has boundary {boundary}, expected {expected}")

    target = layout.create_cell(name)
    target.copy_tree(cell)
    return target


def make_filler(layout):
    cell = layout.create_cell(FILL_NAME)
    width = SITE
    metal1 = cell.shapes(layout.layer(*METAL1))
    for rail in (0.0, ROW_HEIGHT):
        metal1.insert(db.DBox(0, rail - RAIL_WIDTH / 2, width, rail + RAIL_WIDTH / 2))
    cell.shapes(layout.layer(*NWELL)).insert(
        db.DBox(-NWELL_OVERHANG, WELL_SPLIT, width + NWELL_OVERHANG, ROW_HEIGHT + NWELL_OVERHANG))
    cell.shapes(layout.layer(*PSD)).insert(
        db.DBox(-PSD_OVERHANG, WELL_SPLIT, width + PSD_OVERHANG, ROW_HEIGHT + PSD_OVERHANG_TOP))
    return cell


# ROW ASSEMBLY
Pair = collections.namedtuple("Pair", "name taps y_min y_max")


def new_layout(inv_gds, tap_gds):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {
        "inv": load_cell(layout, inv_gds, "INV_X1", INV_SITES),
        "tap": load_cell(layout, tap_gds, "TAP", TAP_SITES),
        "fill": make_filler(layout),
    }
    return layout, cells


def place_pair(layout, cells, length, policy):
    slots = row_slots(length, policy)
    name = f"ROW_{policy}_{length}"
    if layout.has_cell(name):
        raise RowError(f"row pair {name} is given twice")
    top = layout.create_cell(name)

    # The second row is mirrored across VSS, as rows sharing a rail sit in a block.
    for mirror in (False, True):
        for site, kind, sites in slots:
            copies = sites if kind == "fill" else 1
            for offset in range(copies):
                shift = db.DVector((site + offset) * SITE, 0)
                trans = db.DCplxTrans(1.0, 0.0, mirror, shift)
                top.insert(db.DCellInstArray(cells[kind].cell_index(), trans))
    return top, [site for site, kind, _ in slots if kind == "tap"]


def build_rows(length, policy, inv_gds, tap_gds):
    layout, cells = new_layout(inv_gds, tap_gds)
    top, taps = place_pair(layout, cells, length, policy)
    return layout, top, taps


# STACKED PAIRS
def build_stack(pairs, inv_gds, tap_gds, gap=PAIR_GAP):
    if not pairs:
        raise RowError("no row pair to stack")
    if gap <= LATCHUP_REACH:
        raise RowError(f"gap of {gap} um between row pairs is within the {LATCHUP_REACH} um latch-up reach")

    layout, cells = new_layout(inv_gds, tap_gds)
    top = layout.create_cell(STACK_NAME)
    spacing = round(gap / layout.dbu)
    bottom = 0
    placed = []
    for length, policy in pairs:
        cell, taps = place_pair(layout, cells, length, policy)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, bottom - box.bottom)))
        band = (round(bottom * layout.dbu, 6), round((bottom + box.height()) * layout.dbu, 6))
        placed.append(Pair(cell.name, taps, *band))
        bottom += box.height() + spacing
    return layout, top, placed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place a pair of TAP rows for a latch-up DRC run.")
    parser.add_argument("sites", type=int, help="row length in 0.48 um sites")
    parser.add_argument("policy", help="left or both")
    parser.add_argument("inv_gds")
    parser.add_argument("tap_gds")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    try:
        layout, top, taps = build_rows(args.sites, args.policy, args.inv_gds, args.tap_gds)
    except RowError as error:
        print(f"make_rows: {error}", file=sys.stderr)
        return 1

    layout.write(args.output)
    print(f"top cell {top.name}")
    print("TAP sites: " + " ".join(str(site) for site in taps))
    print("TAP x (um): " + " ".join(f"{site * SITE:.2f}" for site in taps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
