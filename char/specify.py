import argparse
import math
import os
import re
import sys
from pathlib import Path

if __package__:
    from . import liberty_read
else:
    import liberty_read                           # run as char/specify.py

SLEW = 0.174                                      # ns
LOAD = 0.039                                      # pF at X1, scaled by drive
TOLERANCE = 1e-6                                  # relative, for index entries
TIME_UNIT = "1ns"                                 # the cells' timescale is 1ns/1ps
LOAD_UNIT = ["1", "pf"]                           # capacitive_load_unit (1,pf)
TITLE = "// SPECIFY BLOCK"
WRITER = "// Written by char/specify.py"
HEADER = (f"{TITLE}\n"
          f"{WRITER} from the tt Liberty (cell_rise and cell_fall at slew {SLEW:g} ns "
          f"and load {LOAD:g} pF at X1, scaled by drive).\n")

MODULE = re.compile(r"\s*module\s+([A-Za-z_][\w$]*)")
ENDMODULE = re.compile(r"\s*endmodule\b")
SPECIFY = re.compile(r"\s*specify\b")
ENDSPECIFY = re.compile(r"\s*endspecify\b")


class VerilogError(Exception):
    pass


# LIBERTY SIDE
def fail(group, message, line=None):
    return liberty_read.LibertyError(group.source, line or group.line, message)


def shown(value):
    return f"{value:.10g}"


def lookup(table_group, where, point):
    """The value of a table at point, which gives an index entry for each template variable."""
    if table_group.args == ["scalar"]:
        raise fail(table_group, f"{where}: a scalar table has no grid point to pick")
    index_1, index_2, rows = liberty_read.table(table_group)
    shape = liberty_read.template(table_group)
    variables = [shape.attributes.get(f"variable_{number}") for number in (1, 2)]
    if sorted(filter(None, variables)) != sorted(point):
        raise fail(table_group, f"{where}: template {shape.args[0]} must run over "
                                f"{' and '.join(point)}")

    # entries by value, no interpolation
    positions = []
    for number, variable, index in ((1, variables[0], index_1), (2, variables[1], index_2)):
        wanted = point[variable]
        found = [position for position, entry in enumerate(index)
                 if math.isclose(entry, wanted, rel_tol=TOLERANCE)]
        if not found:
            raise fail(table_group, f"{where}: {variable} {shown(wanted)} is not an entry of "
                                    f"index_{number} ({', '.join(map(shown, index))})")
        if len(found) > 1:
            raise fail(table_group, f"{where}: {variable} {shown(wanted)} matches "
                                    f"{len(found)} entries of index_{number}")
        positions.append(found[0])
    return rows[positions[0]][positions[1]]


def drive(cell, cell_name):
    match = re.search(r"_X(\d+)$", cell_name)
    if not match or int(match.group(1)) < 1:
        raise fail(cell, f"cell {cell_name}: the name must end in _X<drive>, with a drive of "
                         f"1 or more, to scale the load of the delays")
    return int(match.group(1))


def paths(library, cell_name):
    """(related pin, output pin, rise, fall) of every combinational arc, in Liberty order."""
    time_unit = library.attributes.get("time_unit")
    if time_unit != TIME_UNIT:
        raise fail(library, f"time_unit must be {TIME_UNIT}, found {time_unit or 'none'}")
    load_unit = library.complex.get("capacitive_load_unit")
    if load_unit != [LOAD_UNIT]:
        found = " ".join(f"({','.join(args)})" for args in load_unit) if load_unit else "none"
        raise fail(library, f"capacitive_load_unit must be ({','.join(LOAD_UNIT)}), found {found}")

    name = library.args[0] if library.args else ""
    if not name.endswith("_tt"):
        raise fail(library, f"library {name or '(unnamed)'} is not the tt Liberty, which the delays must come from")

    cell = liberty_read.cell(library, cell_name)
    for kind in ("bus", "bundle"):
        if cell.find_all(kind):
            raise fail(cell, f"cell {cell_name}: {kind} groups are not supported yet")

    arcs = []
    first_lines = {}                              # (related pin, pin) -> line of its timing group
    for pin in cell.find_all("pin"):
        timings = pin.find_all("timing")
        if not timings:
            continue
        if len(pin.args) != 1:
            raise fail(pin, f"cell {cell_name}: a pin group must name exactly one pin")
        pin_name = pin.args[0]
        for timing in timings:
            timing_type = timing.attributes.get("timing_type", "combinational")
            if timing_type != "combinational":
                raise fail(timing, f"cell {cell_name}, pin {pin_name}: timing_type {timing_type} "
                                   f"is not supported yet", timing.attribute_lines["timing_type"])
            direction = pin.attributes.get("direction")
            if direction != "output":
                raise fail(pin, f"cell {cell_name}: combinational arc into pin {pin_name} of "
                                f"direction {direction}")
            if "related_pin" not in timing.attributes:
                raise fail(timing, f"cell {cell_name}, pin {pin_name}: no related_pin")

            point = {"input_net_transition": SLEW,
                     "total_output_net_capacitance": LOAD * drive(cell, cell_name)}
            delays = []
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.find_all(kind)
                if len(tables) != 1:
                    raise fail(timing, f"cell {cell_name}, pin {pin_name}: {len(tables) or 'no'} "
                                       f"{kind} tables, exactly one is needed")
                delays.append(lookup(tables[0], f"cell {cell_name}, pin {pin_name}, {kind}", point))

            related_pins = timing.attributes["related_pin"].split()
            if not related_pins:
                raise fail(timing, f"cell {cell_name}, pin {pin_name}: related_pin is empty")
            for related in related_pins:
                if (related, pin_name) in first_lines:
                    raise fail(timing, f"cell {cell_name}: a second arc from {related} to "
                                       f"{pin_name}, the first is at line "
                                       f"{first_lines[related, pin_name]} (state-dependent arcs "
                                       f"are not supported yet)")
                first_lines[related, pin_name] = timing.line
                arcs.append((related, pin_name, *delays))

    if not arcs:
        raise fail(cell, f"cell {cell_name} has no combinational arcs for a specify block")
    return arcs


def specify_block(library, cell_name):
    return block_text(paths(library, cell_name))


def block_text(arcs):
    lines = [f"  {line}\n" for line in HEADER.splitlines()]
    lines.append("  specify\n")
    for related, pin, rise, fall in arcs:
        lines.append(f"    ({related} => {pin}) = ({rise:.3f}, {fall:.3f});\n")
    lines.append("  endspecify\n")
    return "".join(lines)


# VERILOG SIDE
def module_span(lines):
    starts = [number for number, line in enumerate(lines) if MODULE.match(line)]
    ends = [number for number, line in enumerate(lines) if ENDMODULE.match(line)]
    if not starts:
        raise VerilogError("no module")
    if len(starts) > 1:
        raise VerilogError(f"{len(starts)} modules, at lines "
                           f"{', '.join(str(number + 1) for number in starts)}")
    if len(ends) != 1 or ends[0] < starts[0]:
        raise VerilogError(f"the module needs exactly one endmodule line after it, found "
                           f"{len(ends)}")
    return starts[0], ends[0]


def module_name(verilog_text):
    lines = verilog_text.splitlines(keepends=True)
    start, _ = module_span(lines)
    return MODULE.match(lines[start]).group(1)


def module_ports(verilog_text):
    lines = verilog_text.splitlines(keepends=True)
    start, end = module_span(lines)
    text = "".join(lines[start:end])
    header = re.match(r"\s*module\s+[\w$]+\s*(?:\((.*?)\))?\s*;", text, re.DOTALL)
    if header is None:
        raise VerilogError(f"line {start + 1}: module header not understood")
    ports = set()
    for item in (header.group(1) or "").split(","):
        words = re.findall(r"[A-Za-z_][\w$]*", re.sub(r"\[.*?\]", "", item))
        if words:
            ports.add(words[-1])
    return ports


def rewrite(verilog_text, block):
    """The module with its specify block replaced by block, or block added before endmodule."""
    lines = verilog_text.splitlines(keepends=True)
    start, end = module_span(lines)
    openings = [number for number, line in enumerate(lines) if SPECIFY.match(line)]
    closings = [number for number, line in enumerate(lines) if ENDSPECIFY.match(line)]

    # insertion
    if not openings and not closings:
        before = lines[:end]
        if before and before[-1].strip():
            before.append("\n")
        return "".join(before) + block + "".join(lines[end:])

    # replacement
    if len(openings) != 1 or len(closings) != 1:
        raise VerilogError(f"{len(openings)} specify and {len(closings)} endspecify lines, "
                           f"exactly one block can be replaced")
    first, last = openings[0], closings[0]
    if not start < first < last < end:
        raise VerilogError(f"the specify block at lines {first + 1} to {last + 1} is not inside "
                           f"the module")
    if (first - 2 > start and lines[first - 2].strip() == TITLE
            and lines[first - 1].strip().startswith(WRITER)):
        first -= 2
    return "".join(lines[:first]) + block + "".join(lines[last + 1:])


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with open(temporary, "w", encoding="utf-8", newline="") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the specify block of a cell's Verilog "
                                                 "from a Liberty file.")
    parser.add_argument("--lib", required=True, type=Path, help="Liberty file")
    parser.add_argument("--verilog", required=True, type=Path, help="Verilog of the cell")
    parser.add_argument("--out", required=True, type=Path, help="Verilog to write")
    parser.add_argument("--cell", help="cell name, checked against the module name")
    args = parser.parse_args(argv)

    try:
        with open(args.verilog, encoding="utf-8", newline="") as stream:
            verilog_text = stream.read()
    except OSError as error:
        sys.exit(f"specify: cannot read {args.verilog} ({error.strerror})")

    try:
        name = module_name(verilog_text)
        if args.cell is not None and args.cell != name:
            raise VerilogError(f"module {name} is not cell {args.cell}")
        ports = module_ports(verilog_text)
        library = liberty_read.read(args.lib)
        arcs = paths(library, name)
        missing = sorted({pin for arc in arcs for pin in arc[:2]} - ports)
        if missing:
            raise VerilogError(f"pins {', '.join(missing)} of the Liberty are not ports of "
                               f"module {name}")
        text = rewrite(verilog_text, block_text(arcs))
    except VerilogError as error:
        sys.exit(f"specify: {args.verilog}: {error}")
    except liberty_read.LibertyError as error:
        sys.exit(f"specify: {error}")

    write_atomic(args.out, text)


if __name__ == "__main__":
    main()
