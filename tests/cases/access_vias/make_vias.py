import argparse
import collections
import json
import math
import pathlib
import sys

import klayout.db as db

# All lengths in nm, the dump's unit.
DBU_UM = 0.001
HEIGHT = 2940
SITE = 480
TAP_WIDTH = 960
COPY_PITCH = 18 * SITE                 # about 5 um of empty space between copies
FRAME_MARGIN = 1000                    # markers of a copy fall this far outside its cells at most
TOP_NAME = "ACCESS_VIAS"
POWER_NETS = ("VDD", "VSS")

# LAYERS
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
BOUNDARY = (189, 4)

# RULES
VIA_SIZE = 190                         # V1.a
V1_SIDE = 10                           # V1.c
V1_END = 50                            # V1.c1
M2_SIDE = 5                            # M2.c
M2_END = 50                            # M2.c1
M1_SPACE = 180                         # M1.b
M2_SPACE = 210                         # M2.b
EDGE_METAL1 = 90                       # half of M1.b from the left and right sides
M2_STUB = 740                          # M2.d asks 0.144 um2, 0.72 at the 0.20 stub width
CAPS = ("x", "y")

# TRACKS
METAL1_TRACKS = [420 * k for k in range(1, 7)]


def metal2_tracks(width):
    return list(range(240, width, 480))


class ViaError(Exception):
    pass


Case = collections.namedtuple("Case", "kind pin x y caps gap")


# DUMP INPUT
def read_dump(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ViaError(f"no dump at {path}")
    try:
        dump = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ViaError(f"cannot parse {path}: {error}") from error
    if not isinstance(dump, dict):
        raise ViaError(f"{path} is not a shape dump")
    for key in ("cell", "dbu_um", "width", "height", "shapes", "labels", "pins"):
        if key not in dump:
            raise ViaError(f"{path} has no '{key}'")
    if dump["dbu_um"] != DBU_UM:
        raise ViaError(f"{path} has dbu {dump['dbu_um']}, expected {DBU_UM}")
    if dump["height"] != HEIGHT:
        raise ViaError(f"{path} has height {dump['height']}, expected {HEIGHT}")

    try:
        shapes = [(tuple(shape["layer"]), tuple(int(v) for v in shape["box"])) for shape in dump["shapes"]]
        labels = [(tuple(label["layer"]), label["text"], int(label["x"]), int(label["y"])) for label in dump["labels"]]
        pins = {pin["name"]: [tuple(int(v) for v in point) for point in pin["access"]] for pin in dump["pins"]}
    except (KeyError, TypeError, ValueError) as error:
        raise ViaError(f"{path} has a garbled shape, label or pin: {error}") from error
    if any(len(box) != 4 for _, box in shapes) or any(len(point) != 2 for points in pins.values() for point in points):
        raise ViaError(f"{path} has a box or point of the wrong size")
    return dump["cell"], int(dump["width"]), shapes, labels, pins


# GEOMETRY
def gap(a, b):
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def around(x, y, caps, side, end):
    half = VIA_SIZE // 2
    if caps == "x":
        return (x - half - end, y - half - side, x + half + end, y + half + side)
    return (x - half - side, y - half - end, x + half + side, y + half + end)


def region(boxes):
    return db.Region([db.Box(*box) for box in boxes])


def metal1_nets(shapes, labels):
    """Net name of every Metal1 box, joined through touching boxes and named by a Metal1 text."""
    boxes = [box for layer, box in shapes if layer == METAL1]
    group = list(range(len(boxes)))

    def root(i):
        while group[i] != i:
            i = group[i]
        return i

    for i, a in enumerate(boxes):
        for j in range(i):
            if gap(a, boxes[j]) == 0:
                group[root(i)] = root(j)

    names = {}
    for layer, text, x, y in labels:
        if layer != METAL1_TEXT:
            continue
        hits = {root(i) for i, box in enumerate(boxes) if box[0] <= x <= box[2] and box[1] <= y <= box[3]}
        if len(hits) != 1:
            raise ViaError(f"label {text} at ({x}, {y}) is on {len(hits)} Metal1 groups")
        names[hits.pop()] = text
    return [(names.get(root(i), f"unnamed{root(i)}"), box) for i, box in enumerate(boxes)]


# LANDING CASES
def judge(x, y, caps, foreign, width):
    """Least Metal1 gap of one enclosure, or None when it breaks a cell side."""
    box = around(x, y, caps, V1_SIDE, V1_END)
    if box[0] < EDGE_METAL1 or box[2] > width - EDGE_METAL1:
        return None
    return min((gap(box, other) for other in foreign), default=math.inf)


def tightest(cases):
    """The case with the least Metal1 gap, the first one on a tie."""
    if not cases:
        raise ViaError("no landing to move for a probe")
    return min(cases, key=lambda case: case.gap)


def probe(case, foreign, target, kind):
    """The same landing moved straight at its nearest foreign Metal1 until the gap is target."""
    box = around(case.x, case.y, case.caps, V1_SIDE, V1_END)
    nearest = min(foreign, key=lambda other: gap(box, other))
    dx = max(nearest[0] - box[2], box[0] - nearest[2], 0)
    dy = max(nearest[1] - box[3], box[1] - nearest[3], 0)
    if dx and dy:
        raise ViaError(f"Metal1 nearest to {case.pin} at ({case.x}, {case.y}) is diagonal")
    shift = int(round(case.gap)) - target
    if dy:
        step = shift if nearest[1] > box[3] else -shift
        return case._replace(kind=kind, y=case.y + step, gap=float(target))
    step = shift if nearest[0] > box[2] else -shift
    return case._replace(kind=kind, x=case.x + step, gap=float(target))


def landing_cases(width, shapes, labels, pins):
    nets = metal1_nets(shapes, labels)
    metal2 = [box for layer, box in shapes if layer == METAL2]
    cases = [Case("bare", "", 0, 0, "", None)]
    probes = {"counted": [], "uncovered": []}
    foreign_of = {}

    for pin, listed in pins.items():
        if pin in POWER_NETS:
            continue
        own = [box for net, box in nets if net == pin]
        foreign = foreign_of[pin] = [box for net, box in nets if net != pin]
        if not own:
            raise ViaError(f"pin {pin} has no Metal1")
        own_region = region(own)
        found = []

        for x in metal2_tracks(width):
            for y in METAL1_TRACKS:
                cut = around(x, y, "x", 0, 0)
                if (region([cut]) & own_region).is_empty():
                    continue
                covered = (region([cut]) - own_region).is_empty()
                # Metal2 in the cell counts as foreign, because the dump does not name its nets.
                metal2_clear = any(min((gap(around(x, y, caps, M2_SIDE, M2_END), other) for other in metal2),
                                       default=math.inf) >= M2_SPACE for caps in CAPS)
                gaps = {caps: judge(x, y, caps, foreign, width) for caps in CAPS}
                fits = [caps for caps in CAPS if gaps[caps] is not None and gaps[caps] >= M1_SPACE]
                if covered and fits and metal2_clear:
                    found.append((x, y))
                for caps in CAPS:
                    if caps not in fits:
                        kind = "rejected"
                    elif not covered:
                        kind = "uncovered"
                    elif metal2_clear:
                        kind = "counted"
                    else:
                        continue
                    case = Case(kind, pin, x, y, caps, gaps[caps])
                    cases.append(case)
                    if kind in probes:
                        probes[kind].append(case)

        if sorted(found) != sorted(listed):
            raise ViaError(f"pin {pin}: the dump lists {sorted(listed)}, the Metal1 gives {sorted(found)}")

    # Bracket the tightest landings at M1.b and 0.005 past it.
    for kind, landings in probes.items():
        if not landings:
            continue
        case = tightest(landings)
        foreign = foreign_of[case.pin]
        cases += [probe(case, foreign, M1_SPACE, "limit"), probe(case, foreign, M1_SPACE - 5, "past")]
    return cases


def case_name(index, case):
    if case.kind == "bare":
        return f"V{index:02d}_bare"
    return f"V{index:02d}_{case.kind}_{case.pin}_{case.x}_{case.y}_{case.caps}"


# CELL INPUT
def load_cell(layout, path, name, width):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ViaError(f"no GDS at {path}")
    source = db.Layout()
    try:
        source.read(str(path))
    except RuntimeError as error:
        raise ViaError(f"cannot read {path}: {error}") from error
    if abs(source.dbu - DBU_UM) > 1e-12:
        raise ViaError(f"{path} has dbu {source.dbu}, expected {DBU_UM}")
    cell = source.cell(name)
    if cell is None:
        raise ViaError(f"{path} has no cell {name}")
    boundary = cell.bbox_per_layer(source.layer(*BOUNDARY))
    if boundary != db.Box(0, 0, width, HEIGHT):
        raise ViaError(f"{name} in {path} has boundary {boundary}, expected width {width}")
    target = layout.create_cell(name)
    target.copy_tree(cell)
    return target


# LAYOUT
def build_layout(inv_gds, tap_gds, dump_path):
    name, width, shapes, labels, pins = read_dump(dump_path)
    cases = landing_cases(width, shapes, labels, pins)

    layout = db.Layout()
    layout.dbu = DBU_UM
    inv = load_cell(layout, inv_gds, name, width)
    tap = load_cell(layout, tap_gds, "TAP", TAP_WIDTH)
    top = layout.create_cell(TOP_NAME)
    metal1, via1, metal2 = (layout.layer(*layer) for layer in (METAL1, VIA1, METAL2))

    table = []
    for index, case in enumerate(cases):
        copy = layout.create_cell(case_name(index, case))
        for cell, x in ((tap, 0), (inv, TAP_WIDTH), (tap, TAP_WIDTH + width)):
            copy.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))

        if case.kind != "bare":
            x, y = TAP_WIDTH + case.x, case.y
            copy.shapes(via1).insert(db.Box(*around(x, y, case.caps, 0, 0)))
            copy.shapes(metal1).insert(db.Box(*around(x, y, case.caps, V1_SIDE, V1_END)))
            stub = (M2_STUB - VIA_SIZE) // 2
            copy.shapes(metal2).insert(db.Box(*around(x, y, "y", M2_SIDE, stub)))

        origin = index * COPY_PITCH
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(origin, 0)))
        frame = [origin - FRAME_MARGIN, -FRAME_MARGIN,
                 origin + 2 * TAP_WIDTH + width + FRAME_MARGIN, HEIGHT + FRAME_MARGIN]
        table.append({"name": copy.name, **case._asdict(), "frame": frame})
    return layout, top, table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place one Via1 landing per copy of a cell between two TAPs.")
    parser.add_argument("inv_gds")
    parser.add_argument("tap_gds")
    parser.add_argument("dump")
    parser.add_argument("output")
    parser.add_argument("--cases", help="case table (JSON), next to the output by default")
    args = parser.parse_args(argv)

    try:
        layout, top, table = build_layout(args.inv_gds, args.tap_gds, args.dump)
    except ViaError as error:
        print(f"make_vias: {error}", file=sys.stderr)
        return 1

    output = pathlib.Path(args.output)
    cases = pathlib.Path(args.cases) if args.cases else output.with_suffix(".json")
    layout.write(str(output))
    cases.write_text(json.dumps({"top": top.name, "dbu_um": DBU_UM, "cases": table}, indent=1) + "\n")
    print(f"top cell {top.name}, {len(table)} copies")
    for row in table:
        print(f"{row['name']} gap {row['gap']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
