import json
import os
import sys

import klayout.db as db

DBU_UM = 0.001
INT32_MIN = -(2**31)
INT32_MAX = 2**31 - 1
TOP_KEYS = {"cell", "dbu_um", "width", "height", "shapes", "labels", "pins"}
OPTIONAL_KEYS = {"generator"}


class DumpError(Exception):
    pass


# VALIDATION
def _reject_duplicates(pairs):
    seen = set()
    for key, _ in pairs:
        if key in seen:
            raise DumpError(f"repeated key {key!r}")
        seen.add(key)
    return dict(pairs)


def _reject_constant(name):
    raise DumpError(f"{name} is not a number")


def _is_int(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _object(value, keys, where):
    if not isinstance(value, dict):
        raise DumpError(f"{where} is not an object")
    if set(value) != keys:
        raise DumpError(f"{where} has keys {sorted(value)}, expected {sorted(keys)}")
    return value


def _list(value, where):
    if not isinstance(value, list):
        raise DumpError(f"{where} is not a list")
    return value


def _coord(value, where):
    if not _is_int(value) or not INT32_MIN <= value <= INT32_MAX:
        raise DumpError(f"{where} is not a 32-bit integer: {value!r}")
    return value


def _layer(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise DumpError(f"{where} layer is not a [layer, datatype] pair")
    for number in value:
        if not _is_int(number) or not 0 <= number <= 32767:
            raise DumpError(f"{where} layer number {number!r} is outside 0..32767")
    return tuple(value)


def _name(value, where):
    if not isinstance(value, str) or not value or any(c.isspace() or not c.isprintable() for c in value):
        raise DumpError(f"{where} is not a name: {value!r}")
    if not value.isascii():
        raise DumpError(f"{where} is not ASCII: {value!r}")
    return value


def load_dump(path):
    try:
        with open(path, encoding="utf-8") as stream:
            dump = json.load(stream, object_pairs_hook=_reject_duplicates, parse_constant=_reject_constant)
    except json.JSONDecodeError as error:
        raise DumpError(f"not JSON: {error}") from error
    except UnicodeDecodeError as error:
        raise DumpError(f"not UTF-8: {error}") from error

    if not isinstance(dump, dict):
        raise DumpError("the dump is not an object")
    missing = TOP_KEYS - set(dump)
    unknown = set(dump) - TOP_KEYS - OPTIONAL_KEYS
    if missing or unknown:
        raise DumpError(f"missing keys {sorted(missing)}, unknown keys {sorted(unknown)}")

    _name(dump["cell"], "cell")
    if not isinstance(dump["dbu_um"], float) or dump["dbu_um"] != DBU_UM:
        raise DumpError(f"dbu_um is {dump['dbu_um']!r}, expected {DBU_UM}")
    for key in ("width", "height"):
        if _coord(dump[key], key) <= 0:
            raise DumpError(f"{key} is {dump[key]}, expected a positive size")

    for index, shape in enumerate(_list(dump["shapes"], "shapes")):
        where = f"shapes[{index}]"
        _object(shape, {"layer", "box"}, where)
        _layer(shape["layer"], where)
        box = shape["box"]
        if not isinstance(box, list) or len(box) != 4:
            raise DumpError(f"{where} box is not [x0, y0, x1, y1]")
        x0, y0, x1, y1 = (_coord(value, f"{where} box") for value in box)
        if x1 <= x0 or y1 <= y0:
            raise DumpError(f"{where} box {box} is empty")

    for index, label in enumerate(_list(dump["labels"], "labels")):
        where = f"labels[{index}]"
        _object(label, {"layer", "text", "x", "y"}, where)
        _layer(label["layer"], where)
        _name(label["text"], f"{where} text")
        _coord(label["x"], f"{where} x")
        _coord(label["y"], f"{where} y")

    for index, pin in enumerate(_list(dump["pins"], "pins")):
        where = f"pins[{index}]"
        _object(pin, {"name", "access"}, where)
        _name(pin["name"], f"{where} name")
        for point in _list(pin["access"], f"{where} access"):
            if not isinstance(point, list) or len(point) != 2:
                raise DumpError(f"{where} access point is not [x, y]")
            for value in point:
                _coord(value, f"{where} access")

    return dump


# LAYOUT
def build_layout(dump):
    layout = db.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(dump["cell"])
    layers = {}

    def index(pair):
        if pair not in layers:
            layers[pair] = layout.layer(*pair)
        return layers[pair]

    for shape in dump["shapes"]:
        top.shapes(index(tuple(shape["layer"]))).insert(db.Box(*shape["box"]))

    # Centre and middle, as pixgen writes its PRESENTATION word
    for label in dump["labels"]:
        text = db.Text(label["text"], db.Trans(label["x"], label["y"]))
        text.halign = db.HAlign.HAlignCenter
        text.valign = db.VAlign.VAlignCenter
        top.shapes(index(tuple(label["layer"]))).insert(text)

    return layout


def write_gds(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = "pixcount"
    options.write_context_info = False

    # Write next to the target and rename, so a failed run never leaves a partial stream.
    temporary = f"{path}.tmp{os.getpid()}"
    try:
        layout.write(temporary, options)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


def main(argv):
    if len(argv) != 3:
        print(f"usage: {os.path.basename(argv[0])} DUMP.json OUT.gds", file=sys.stderr)
        return 2
    dump_path, gds_path = argv[1], argv[2]
    try:
        dump = load_dump(dump_path)
        write_gds(build_layout(dump), gds_path)
    except DumpError as error:
        print(f"gds_klayout: {dump_path}: {error}", file=sys.stderr)
        return 1
    except (OSError, RuntimeError) as error:
        print(f"gds_klayout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
