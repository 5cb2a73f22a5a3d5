import collections
import itertools
import pathlib
import tomllib

import klayout.db as db

TEMPLATE = pathlib.Path(__file__).resolve().parents[3] / "tech" / "template.toml"
CASE_PITCH = 16.0                      # um between case origins, far past every spacing rule but LU.a and LU.b
CASES_PER_LINE = 16
TOP_NAME = "JUNCTIONS"
PSD_B = 0.31                           # pSD.b
STEP = 0.005                           # manufacturing grid

# LAYERS
PSD = (14, 0)
BOUNDARY = (189, 4)


class JunctionError(Exception):
    pass


def template(path=TEMPLATE):
    data = tomllib.loads(pathlib.Path(path).read_text())
    return {
        "site": data["site"]["width"],
        "height": data["site"]["height"],
        "split": data["wells"]["split"],
        "psd_side": data["wells"]["psd_overhang"],
        "psd_top": data["wells"]["psd_overhang_top"],
    }


# CELLS
def load_cell(layout, path, name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise JunctionError(f"no GDS at {path}")
    source = db.Layout()
    try:
        source.read(str(path))
    except RuntimeError as error:
        raise JunctionError(f"cannot read {path}: {error}") from error
    cell = source.cell(name)
    if cell is None:
        raise JunctionError(f"{path} has no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(cell)
    return target


def width_of(layout, cell):
    box = cell.bbox_per_layer(layout.layer(*BOUNDARY))
    if box.empty():
        raise JunctionError(f"{cell.name} has no prBoundary")
    return box.width() * layout.dbu


def with_psd(layout, cell, name, left, right, top, frame):
    """Copy of a logic cell whose pSD overhangs its left side, right side and top edge by the given lengths."""
    copy = layout.create_cell(name)
    copy.copy_tree(cell)
    layer = layout.layer(*PSD)
    shapes = list(copy.shapes(layer).each())
    if len(shapes) != 1 or not shapes[0].is_box():
        raise JunctionError(f"{cell.name} has {len(shapes)} pSD shapes, expected one box")
    width = width_of(layout, cell)
    copy.shapes(layer).clear()
    copy.shapes(layer).insert(db.DBox(-left, frame["split"], width + right, frame["height"] + top))
    return copy


# CASES
# A row is (left, gap, right): two cells that meet at x = 0, or one empty site apart. Every row also has a
# TAP at each end, so that every case holds its own ties.
Row = collections.namedtuple("Row", "left gap right")
Case = collections.namedtuple("Case", "name rows rail")
Placed = collections.namedtuple("Placed", "name box expect")

ROW_KINDS = [Row(left, gap, right) for left, gap, right in itertools.product("LT", (0, 1), "LT")]


def row_label(row):
    return f"{row.left}{'_' * row.gap}{row.right}"


def all_cases():
    """Every pair of rows that share a rail, across VDD and across VSS."""
    cases = []
    for rail in ("VDD", "VSS"):
        for lower, upper in itertools.product(ROW_KINDS, repeat=2):
            cases.append(Case(f"{rail}_{row_label(lower)}_{row_label(upper)}", (lower, upper), rail))
    return cases


def placement(x, width, y0, height, mirrored, flipped):
    trans = db.DCplxTrans(1.0, 0.0, False, db.DVector(x, y0))
    if mirrored:
        trans = trans * db.DCplxTrans(1.0, 0.0, True, db.DVector(0, height))
    if flipped:
        trans = trans * db.DCplxTrans(1.0, 180.0, True, db.DVector(width, 0))
    return trans


def place_row(top, layout, cells, row, x0, y0, mirrored, frame):
    """Places TAP, the left cell ending at x0, a gap, the right cell and TAP; returns the x extent."""
    site, height = frame["site"], frame["height"]
    tap, left, right = cells["T"], cells[row.left], cells["R" if row.right == "L" else "T"]
    tap_width, left_width, right_width = (width_of(layout, cell) for cell in (tap, left, right))

    items = [(tap, tap_width, -left_width - tap_width, False), (left, left_width, -left_width, False),
             (right, right_width, row.gap * site, row.right == "L"),
             (tap, tap_width, row.gap * site + right_width, False)]
    for cell, width, x, flipped in items:
        top.insert(db.DCellInstArray(cell.cell_index(), placement(x0 + x, width, y0, height, mirrored, flipped)))
    return x0 + items[0][2], x0 + items[-1][2] + tap_width


def build(gds_folder, limit_cases=True, frame=None):
    """Layout of every case, each in its own place, with the cases that must fail at the template's limits."""
    frame = frame or template()
    gds_folder = pathlib.Path(gds_folder)
    layout = db.Layout()
    layout.dbu = 0.001
    base = {
        "L": load_cell(layout, gds_folder / "INV_X1.gds", "INV_X1"),
        "R": load_cell(layout, gds_folder / "NAND2_X1.gds", "NAND2_X1"),
        "T": load_cell(layout, gds_folder / "TAP.gds", "TAP"),
    }

    # Copies of the logic cells one grid step past each pSD overhang limit. The right cell of a row is
    # flipped, so a longer right side of both copies faces the gap and leaves the sides beside TAP alone.
    variants = {"template": (base, "clean")}
    if limit_cases:
        side, top_edge = frame["psd_side"], frame["psd_top"]
        gap_side = (frame["site"] - PSD_B) / 2 + STEP
        variants["top_short"] = ({**base, **{key: with_psd(layout, base[key], f"{base[key].name}_PSD_TOP", side, side,
                                                           top_edge - STEP, frame) for key in "LR"}}, "pSD.a")
        variants["side_long"] = ({**base, **{key: with_psd(layout, base[key], f"{base[key].name}_PSD_SIDE", side,
                                                           gap_side, top_edge, frame) for key in "LR"}}, "pSD.b")

    cases = [(case, "template") for case in all_cases()]
    if limit_cases:
        cases.append((Case("VDD_LT_TL", (Row("L", 0, "T"), Row("T", 0, "L")), "VDD"), "top_short"))
        cases.append((Case("VDD_L_L_TT", (Row("L", 1, "L"), Row("T", 0, "T")), "VDD"), "side_long"))

    top = layout.create_cell(TOP_NAME)
    placed = []
    height = frame["height"]
    for index, (case, variant) in enumerate(cases):
        cells, expect = variants[variant]
        origin_x = (index % CASES_PER_LINE) * CASE_PITCH
        origin_y = (index // CASES_PER_LINE) * CASE_PITCH

        # Across VDD the lower row stands upright, across VSS it is the mirrored one.
        lower_mirrored = case.rail == "VSS"
        extents = []
        for number, row in enumerate(case.rows):
            mirrored = lower_mirrored != (number == 1)
            extents.append(place_row(top, layout, cells, row, origin_x, origin_y + number * height, mirrored, frame))
        name = case.name if variant == "template" else f"{case.name}_{variant}"
        box = (min(e[0] for e in extents), max(e[1] for e in extents), origin_y, origin_y + 2 * height)
        placed.append(Placed(name, box, expect))
    return layout, top, placed
