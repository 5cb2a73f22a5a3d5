#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

TECH = Path(__file__).resolve().parent
ROOT = TECH.parent

# Routing stack, bottom up, as [tracks] keys and LEF layer names
STACK = [
    ("metal1", "Metal1"),
    ("metal2", "Metal2"),
    ("metal3", "Metal3"),
    ("metal4", "Metal4"),
    ("metal5", "Metal5"),
    ("topmetal1", "TopMetal1"),
    ("topmetal2", "TopMetal2"),
]
DIRECTIONS = ("horizontal", "vertical")
LEF_DATABASE_UNITS = (100, 200, 400, 800, 1000, 2000, 4000, 8000, 10000, 20000)


class TemplateError(Exception):
    pass


# TEMPLATE READING

def section(data, name):
    value = data.get(name)
    if not isinstance(value, dict):
        raise TemplateError(f"[{name}] is missing")
    return value


def number(table, where, key):
    if key not in table:
        raise TemplateError(f"{where}.{key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TemplateError(f"{where}.{key} must be a number, not {value!r}")
    return float(value)


def text(table, where, key):
    if key not in table:
        raise TemplateError(f"{where}.{key} is missing")
    value = table[key]
    if not isinstance(value, str):
        raise TemplateError(f"{where}.{key} must be a string, not {value!r}")
    return value


class Lengths:
    def __init__(self, grid):
        self.grid = Decimal(repr(grid))

    def read(self, table, where, key):
        value = number(table, where, key)
        steps = value / float(self.grid)
        if abs(steps - round(steps)) > 1e-6:
            raise TemplateError(f"{where}.{key} = {value} is off the {self.grid} um grid")
        return round(steps)

    def format(self, steps):
        return format((self.grid * steps).normalize(), "f")


def load(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise TemplateError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path} is not valid TOML: {error}")


# SITE LEF

def site_lef(data, lengths, origin):
    grid = section(data, "grid")
    dbu = number(grid, "grid", "dbu")
    units = round(1 / dbu) if dbu > 0 else 0
    if units not in LEF_DATABASE_UNITS or abs(units * dbu - 1) > 1e-9:
        raise TemplateError(f"grid.dbu = {dbu} gives no LEF database unit")

    site = section(data, "site")
    name = text(site, "site", "name")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise TemplateError(f"site.name {name!r} is not a LEF name")
    symmetry = text(site, "site", "symmetry").split()
    if not symmetry or any(item not in ("X", "Y", "R90") for item in symmetry):
        raise TemplateError(f"site.symmetry must be X, Y or R90, not {site['symmetry']!r}")
    width = lengths.read(site, "site", "width")
    height = lengths.read(site, "site", "height")
    for key, steps in (("width", width), ("height", height)):
        if steps <= 0:
            raise TemplateError(f"site.{key} must be above zero")

    return "\n".join([
        origin,
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        f"  DATABASE MICRONS {units} ;",
        "END UNITS",
        "",
        f"SITE {name}",
        "  CLASS CORE ;",
        f"  SYMMETRY {' '.join(symmetry)} ;",
        f"  SIZE {lengths.format(width)} BY {lengths.format(height)} ;",
        f"END {name}",
        "",
        "END LIBRARY",
        "",
    ])


# TRACK SCRIPT

def read_tracks(data, lengths):
    tracks = section(data, "tracks")
    known = {key for key, _ in STACK}
    for key in tracks:
        if key not in known:
            raise TemplateError(f"[tracks.{key}] is not a layer of the stack")

    layers = []
    for key, layer in STACK:
        where = f"tracks.{key}"
        if not isinstance(tracks.get(key), dict):
            raise TemplateError(f"[{where}] is missing")
        table = tracks[key]
        direction = text(table, where, "direction")
        if direction not in DIRECTIONS:
            raise TemplateError(f"{where}.direction must be horizontal or vertical, not {direction!r}")
        pitch = lengths.read(table, where, "pitch")
        offset = lengths.read(table, where, "offset")
        if pitch <= 0:
            raise TemplateError(f"{where}.pitch must be above zero")
        if not 0 <= offset < pitch:
            raise TemplateError(f"{where}.offset must be at least zero and below the pitch")
        layers.append((layer, direction, pitch, offset))
    return layers


def crossing(layers, index):
    # The other direction takes the grid of the nearest layer that runs the other way.
    # On a tie the layer below wins, so Metal3 follows Metal2 and not Metal4.
    direction = layers[index][1]
    for distance in range(1, len(layers)):
        for other in (index - distance, index + distance):
            if 0 <= other < len(layers) and layers[other][1] != direction:
                return layers[other]
    raise TemplateError(f"no layer of [tracks] runs across {layers[index][0]}")


def track_script(data, lengths, origin):
    layers = read_tracks(data, lengths)
    lines = [origin]
    for index, (layer, direction, pitch, offset) in enumerate(layers):
        _, _, cross_pitch, cross_offset = crossing(layers, index)
        if direction == "horizontal":
            x_pitch, x_offset, y_pitch, y_offset = cross_pitch, cross_offset, pitch, offset
        else:
            x_pitch, x_offset, y_pitch, y_offset = pitch, offset, cross_pitch, cross_offset
        lines.append(
            f"make_tracks {layer}"
            f" -x_offset {lengths.format(x_offset)} -x_pitch {lengths.format(x_pitch)}"
            f" -y_offset {lengths.format(y_offset)} -y_pitch {lengths.format(y_pitch)}"
        )
    lines.append("")
    return "\n".join(lines)


# MAIN

def shown(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def generate(template):
    data = load(template)
    grid = section(data, "grid")
    manufacturing = number(grid, "grid", "manufacturing")
    if manufacturing <= 0:
        raise TemplateError("grid.manufacturing must be above zero")
    lengths = Lengths(manufacturing)

    origin = f"# Generated by tech/make_tech.py from {shown(template)}. Do not edit."
    return {
        "pixcount_site.lef": site_lef(data, lengths, origin),
        "make_tracks.tcl": track_script(data, lengths, origin),
    }


def main():
    parser = argparse.ArgumentParser(description="Write the site LEF and the OpenROAD track script from the template.")
    parser.add_argument("--template", default=TECH / "template.toml", type=Path)
    parser.add_argument("--out-dir", default=TECH, type=Path)
    parser.add_argument("--check", action="store_true", help="compare the files on disk with a fresh generation")
    arguments = parser.parse_args()

    try:
        outputs = generate(arguments.template)
    except TemplateError as error:
        print(f"make_tech: {error}", file=sys.stderr)
        return 2

    if arguments.check:
        stale = []
        for name, content in outputs.items():
            path = arguments.out_dir / name
            if not path.is_file():
                stale.append(f"{shown(path)} is missing")
            elif path.read_text() != content:
                stale.append(f"{shown(path)} differs from a fresh generation")
        for line in stale:
            print(f"make_tech: {line}", file=sys.stderr)
        return 1 if stale else 0

    if not arguments.out_dir.is_dir():
        print(f"make_tech: {arguments.out_dir} is not a folder", file=sys.stderr)
        return 2
    for name, content in outputs.items():
        (arguments.out_dir / name).write_text(content)
        print(f"make_tech: wrote {shown(arguments.out_dir / name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
