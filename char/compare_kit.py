import argparse
import os
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    __package__ = "char"

from char import liberty_read, specify

KIT_LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
}


def kit_liberty(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise liberty_read.LibertyError("PDK_ROOT", 0, "is not set")
    if corner not in KIT_LIBERTY:
        raise liberty_read.LibertyError(corner, 0, "no kit Liberty for this corner")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY[corner]


def figures(library, cell_name, output, related, slew=specify.SLEW, load=specify.LOAD):
    """Delay, slew, input capacitance and leakage of one arc at slew (ns) and load (pF), in ps, fF
    and pW."""
    cell = liberty_read.cell(library, cell_name)
    timing = [group for group in cell.find("pin", output).find_all("timing")
              if group.attributes.get("related_pin") == related]
    if len(timing) != 1:
        raise liberty_read.LibertyError(library.source, cell.line,
                                        f"{cell_name}: {len(timing)} arcs from {related} to {output}, expected 1")
    point = {"input_net_transition": slew, "total_output_net_capacitance": load}
    values = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        where = f"cell {cell_name}, pin {output}, {kind}"
        values[kind] = specify.lookup(timing[0].find(kind), where, point) * 1000
    values["slew_ps"] = slew * 1000
    values["load_ff"] = load * 1000
    values["capacitance"] = float(cell.find("pin", related).attributes["capacitance"]) * 1000
    values["leakage"] = float(cell.attributes["cell_leakage_power"])
    values["area"] = float(cell.attributes["area"])
    return values


ROWS = (("cell_rise", "rise delay (ps)"), ("cell_fall", "fall delay (ps)"),
        ("rise_transition", "rise slew (ps)"), ("fall_transition", "fall slew (ps)"),
        ("capacitance", "input capacitance (fF)"), ("leakage", "leakage, mean of states (pW)"),
        ("area", "area (um2)"))


def table(ours, kit, cell_name, kit_name, corner):
    if (ours["slew_ps"], ours["load_ff"]) != (kit["slew_ps"], kit["load_ff"]):
        raise ValueError(f"{cell_name} and {kit_name} have different grids at {corner}")
    lines = [f"| {corner}, slew {ours['slew_ps']:g} ps, load {ours['load_ff']:g} fF | {cell_name} | {kit_name} | ratio |",
             "|---|---|---|---|"]
    for key, label in ROWS:
        lines.append(f"| {label} | {ours[key]:.4g} | {kit[key]:.4g} | {ours[key] / kit[key]:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="compare_kit", description="one arc of a cell beside a kit cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--kit-cell", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--input", required=True)
    parser.add_argument("--lib-dir", default="lib")
    parser.add_argument("--corners", nargs="+", default=list(KIT_LIBERTY))
    parser.add_argument("--slew", type=float, default=specify.SLEW, help="input slew (ns)")
    parser.add_argument("--load", type=float, default=specify.LOAD,
                        help="output load of both cells (pF)")
    options = parser.parse_args(argv)
    try:
        for corner in options.corners:
            ours = figures(liberty_read.read(Path(options.lib_dir) / f"pixcount_{corner}.lib"),
                           options.cell, options.output, options.input, options.slew, options.load)
            kit = figures(liberty_read.read(kit_liberty(corner)), options.kit_cell, options.output,
                          options.input, options.slew, options.load)
            print(table(ours, kit, options.cell, options.kit_cell, corner))
            print()
    except (liberty_read.LibertyError, ValueError, OSError) as error:
        print(f"compare_kit: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
