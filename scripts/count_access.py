#!/usr/bin/env python3
import argparse
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "template.toml"
SUPPLY = {"VDD", "VSS"}


class AccessError(Exception):
    pass


# TEMPLATE
def read_template(path):
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AccessError(f"cannot read template {path}: {error}") from error

    def value(*keys):
        item = table
        for key in keys:
            if not isinstance(item, dict) or key not in item:
                raise AccessError(f"template {path} has no {'.'.join(keys)}")
            item = item[key]
        return item

    numbers = {
        "height": value("site", "height"),
        "m1_first": value("tracks", "metal1", "first"),
        "m1_pitch": value("tracks", "metal1", "pitch"),
        "m2_offset": value("tracks", "metal2", "offset"),
        "m2_pitch": value("tracks", "metal2", "pitch"),
        "edge": value("edges", "metal1"),
        **{rule: value("rules", rule) for rule in ("v1_a", "v1_c", "v1_c1", "m1_b", "m2_b", "m2_c", "m2_c1")},
    }
    for name, number in numbers.items():
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not number > 0:
            raise AccessError(f"template {path}: {name} is {number!r}, expected a positive length")

    count = value("tracks", "metal1", "count")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise AccessError(f"template {path}: tracks.metal1.count is {count!r}, expected a positive integer")

    layers = {}
    for name in ("Metal1", "Metal1.text", "Via1", "Metal2", "prBoundary"):
        pair = value("layers", name)
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(n, int) for n in pair)):
            raise AccessError(f"template {path}: layer {name} is {pair!r}, expected [layer, datatype]")
        layers[name] = tuple(pair)
    return {"um": numbers, "m1_count": count, "layers": layers}


def to_dbu(value, dbu, name):
    steps = value / dbu
    if not math.isclose(steps, round(steps), abs_tol=1e-6):
        raise AccessError(f"{name} {value} um is off the {dbu} um database grid")
    return round(steps)


# LAYOUT
def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AccessError(f"{path}: unreadable GDS: {error}") from error

    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise AccessError(f"{path}: {len(tops)} top cells, expected one cell")
    top = tops[0]

    # flatten into cell coordinates
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def boundary(layout, top, layer, height, path):
    shapes = list(top.shapes(layout.layer(*layer)).each())
    if not shapes:
        raise AccessError(f"{path}: no prBoundary on {layer[0]}/{layer[1]}")
    if len(shapes) > 1 or not shapes[0].is_box():
        raise AccessError(f"{path}: the prBoundary must be a single rectangle, found {len(shapes)} shapes")
    box = shapes[0].box

    # The tracks start at the cell origin. A shifted outline or one of another height cannot be judged.
    if box.left != 0 or box.bottom != 0 or box.top != height or box.width() <= 0:
        raise AccessError(f"{path}: prBoundary {box} does not start at the origin with the site height {height}")
    return box


def pin_labels(layout, top, layer, path):
    labels = [(shape.text.string, shape.text.trans.disp) for shape in top.shapes(layout.layer(*layer)).each()
              if shape.is_text()]
    if not labels:
        raise AccessError(f"{path}: no pin labels on Metal1.text {layer[0]}/{layer[1]}")
    for text, _ in labels:
        if not text.strip():
            raise AccessError(f"{path}: an empty pin label")
    return labels


# NETS
def extract_nets(layout, top, layers):
    # Nets are traced through Metal1, Via1 and Metal2 alone. Metal1 joined to a pin only through GatPoly or
    # Activ therefore counts as another net, which is also how the kit's net-blind M1.b space check sees it.
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metal1 = l2n.make_layer(layout.layer(*layers["Metal1"]), "metal1")
    via1 = l2n.make_layer(layout.layer(*layers["Via1"]), "via1")
    metal2 = l2n.make_layer(layout.layer(*layers["Metal2"]), "metal2")
    for layer in (metal1, via1, metal2):
        l2n.connect(layer)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    nets = []
    if circuit is not None:
        for net in circuit.each_net():
            nets.append((l2n.shapes_of_net(net, metal1, True), l2n.shapes_of_net(net, metal2, True)))
    return nets


def pin_nets(labels, nets, path):
    """Metal1 and Metal2 of every signal pin, with a check that each label names exactly one net."""
    owner = {}
    for text, point in labels:
        marker = db.Texts()
        marker.insert(db.Text(text, db.Trans(point)))
        found = [index for index, (metal1, _) in enumerate(nets) if not metal1.interacting(marker).is_empty()]
        if not found:
            raise AccessError(f"{path}: pin label {text} at {point} sits on no Metal1")
        if len(found) > 1:
            raise AccessError(f"{path}: pin label {text} at {point} touches {len(found)} Metal1 nets")
        owner.setdefault(text, set()).add(found[0])

    names = {}
    for text in sorted(owner):
        indexes = owner[text]
        if len(indexes) > 1:
            raise AccessError(f"{path}: pin {text} is labelled on {len(indexes)} unconnected Metal1 pieces")
        (index,) = indexes
        if index in names:
            raise AccessError(f"{path}: pins {names[index]} and {text} are one net")
        names[index] = text
    return {text: nets[index] for index, text in names.items() if text not in SUPPLY}


# COUNT
def enclosures(x, y, half, side, end):
    """The two enclosure boxes of a cut at (x, y), end caps along x and then along y."""
    return [db.Box(x - half - end, y - half - side, x + half + end, y + half + side),
            db.Box(x - half - side, y - half - end, x + half + side, y + half + end)]


def clear(box, foreign, space):
    # Overlaps are not reported by separation_check and are tested first.
    region = db.Region(box)
    if not region.interacting(foreign).is_empty():
        return False
    return region.separation_check(foreign, space, False, db.Region.Euclidian).is_empty()


def count_access(gds, template_path=TEMPLATE):
    """Cell name and the access points in database units of every signal pin, by pin name."""
    template = read_template(template_path)
    layout, top = read_layout(gds)
    dbu = layout.dbu
    um = {name: to_dbu(value, dbu, name) for name, value in template["um"].items()}
    if um["v1_a"] % 2:
        raise AccessError(f"V1.a {template['um']['v1_a']} um has no centre on the {dbu} um grid")
    half = um["v1_a"] // 2

    layers = template["layers"]
    outline = boundary(layout, top, layers["prBoundary"], um["height"], gds)
    labels = pin_labels(layout, top, layers["Metal1.text"], gds)
    nets = extract_nets(layout, top, layers)
    pins = pin_nets(labels, nets, gds)

    all_metal1 = db.Region(top.begin_shapes_rec(layout.layer(*layers["Metal1"]))).merged()
    all_metal2 = db.Region(top.begin_shapes_rec(layout.layer(*layers["Metal2"]))).merged()
    sides = db.Region(db.Box(outline.left + um["edge"], outline.bottom - um["height"],
                             outline.right - um["edge"], outline.top + um["height"]))

    xs = range(um["m2_offset"], outline.right, um["m2_pitch"])
    ys = [um["m1_first"] + k * um["m1_pitch"] for k in range(template["m1_count"])]

    points = {}
    for name in sorted(pins):
        own_metal1, own_metal2 = pins[name]
        foreign_metal1 = all_metal1 - own_metal1
        foreign_metal2 = all_metal2 - own_metal2
        points[name] = []
        for x in xs:
            for y in ys:
                cut = db.Region(db.Box(x - half, y - half, x + half, y + half))
                if cut.inside(own_metal1).is_empty():
                    continue

                metal1 = any(not db.Region(box).inside(sides).is_empty() and clear(box, foreign_metal1, um["m1_b"])
                             for box in enclosures(x, y, half, um["v1_c"], um["v1_c1"]))
                metal2 = any(clear(box, foreign_metal2, um["m2_b"])
                             for box in enclosures(x, y, half, um["m2_c"], um["m2_c1"]))
                if metal1 and metal2:
                    points[name].append((x, y))
    return top.name, points, dbu


def report(cell, points, dbu):
    lines = [f"{cell}: {len(points)} signal pins"]
    for name, found in points.items():
        listed = "".join(f" ({x * dbu:.3f}, {y * dbu:.3f})" for x, y in found)
        lines.append(f"  pin {name}: {len(found)} access points{listed}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the Metal2 access points of every signal pin in a cell GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    arguments = parser.parse_args(argv)
    try:
        print(report(*count_access(arguments.gds, arguments.template)))
    except AccessError as error:
        print(f"count_access: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
