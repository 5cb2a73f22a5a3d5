import argparse
import bisect
import hashlib
import json
import math
import os
import sys
import time
import tomllib
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    __package__ = "char"

from char import boolexpr, liberty_read, measure, spice
from char.characterise import CharError, Pool, load_corners


class CheckError(CharError):
    pass


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
VARIABLES = ("input_net_transition", "total_output_net_capacitance")

# A table entry must hold within this share of the smaller of the two figures, or within the absolute slack
SHARE = 0.05
SLACK_NS = 0.002

# Loads of one and two X1 inputs, checked wherever they lie inside a table's load index
FIXED_LOADS_PF = (0.003, 0.006)

# TIMELINE
LEAD_NS = 0.05
SETTLE_NS = 0.5
SETTLE_TRANSITIONS = 10         # the output settles in this many of its table transitions past the ramp
STEPS_PER_EDGE = 10
SMALLEST_STEP_NS = 5e-4

DEFAULT_ROW = "own:interpolation"


# TABLE LOOKUP
def bracket(index, value, what):
    """Position k with index[k] <= value <= index[k + 1]; a value outside the index is refused."""
    if len(index) < 2:
        raise CheckError(f"{what}: an index of {len(index)} entries has no interval")
    if not index[0] <= value <= index[-1]:
        raise CheckError(f"{what}: {value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    return min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)


def bilinear(index_1, index_2, rows, x, y, what="table"):
    """The table's value at (x, y) by linear interpolation along both indices, as OpenSTA looks it up."""
    i = bracket(index_1, x, what)
    j = bracket(index_2, y, what)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def allowance(simulated, table):
    return max(SLACK_NS, SHARE * min(abs(simulated), abs(table)))


def judge(simulated, table):
    """(error in ns, error as a share of its allowance); a share above 1 is a miss."""
    error = table - simulated
    return error, abs(error) / allowance(simulated, table)


# CHECK POINTS
def midpoints(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def check_points(slews, loads):
    """Every (slew, load) off the grid from the index values and interval midpoints, and the fixed loads."""
    slew_values = sorted(set(slews) | set(midpoints(slews)))
    fixed = [load for load in FIXED_LOADS_PF if loads[0] <= load <= loads[-1]]
    load_values = sorted(set(loads) | set(midpoints(loads)) | set(fixed))
    grid = {(slew, load) for slew in slews for load in loads}
    return [(slew, [load for load in load_values if (slew, load) not in grid]) for slew in slew_values]


# LIBERTY SIDE
def number_attribute(group, name, default=None):
    value = group.attributes.get(name)
    if value is None:
        if default is None:
            raise group.error(f"no {name}")
        return default
    try:
        return float(value)
    except ValueError:
        raise group.error(f"{name} is not a number ({value!r})") from None


def thresholds(library):
    found = {}
    for edge in ("rise", "fall"):
        found[f"input_{edge}"] = number_attribute(library, f"input_threshold_pct_{edge}") / 100
        found[f"output_{edge}"] = number_attribute(library, f"output_threshold_pct_{edge}") / 100
        found[f"lower_{edge}"] = number_attribute(library, f"slew_lower_threshold_pct_{edge}") / 100
        found[f"upper_{edge}"] = number_attribute(library, f"slew_upper_threshold_pct_{edge}") / 100
    found["derate"] = number_attribute(library, "slew_derate_from_library", 1.0)
    if not 0 < found["derate"] <= 1:
        raise library.error(f"slew_derate_from_library is {found['derate']:g}, not above 0 and at most 1")
    return found


def driver_waveform(library):
    """(slews, normalized voltages, times) of the library's one normalized_driver_waveform."""
    groups = library.find_all("normalized_driver_waveform")
    if len(groups) != 1:
        raise library.error(f"{len(groups) or 'no'} normalized_driver_waveform groups, exactly one is needed")
    slews, voltages, times = liberty_read.table(groups[0])
    if len(slews) < 2 or not voltages:
        raise groups[0].error("the driver waveform needs a slew index and a voltage index")
    if voltages[0] != 0 or voltages[-1] != 1:
        raise groups[0].error("the driver waveform's voltages must run from 0 to 1")
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise groups[0].error("the driver waveform's voltages do not increase")
    for slew, row in zip(slews, times):
        if any(later < earlier for earlier, later in zip(row, row[1:])):
            raise groups[0].error(f"the driver waveform's times at slew {slew:g} run backwards")
    return slews, voltages, times


def waveform_at(waveform, slew):
    """Times (ns) of the driver waveform's voltages for an input slew, interpolated along the slew index."""
    slews, voltages, times = waveform
    i = bracket(slews, slew, "driver waveform")
    share = (slew - slews[i]) / (slews[i + 1] - slews[i])
    return [(1 - share) * low + share * high for low, high in zip(times[i], times[i + 1])]


def arc_tables(timing, what):
    tables = {}
    indices = None
    for kind in TABLES:
        found = timing.find_all(kind)
        if len(found) != 1:
            raise timing.error(f"{what}: {len(found) or 'no'} {kind} tables, exactly one is needed")
        shape = liberty_read.template(found[0])
        variables = tuple(shape.attributes.get(f"variable_{number}") for number in (1, 2))
        if variables != VARIABLES:
            raise found[0].error(f"{what}, {kind}: template {shape.args[0]} must run over "
                                 f"{' and '.join(VARIABLES)}, in that order")
        slews, loads, rows = liberty_read.table(found[0])
        if indices is None:
            indices = (slews, loads)
        elif indices != (slews, loads):
            raise found[0].error(f"{what}: {kind} has other indices than {TABLES[0]}")
        tables[kind] = rows
    return indices[0], indices[1], tables


def cell_pins(path):
    """Pin kinds of a cell source ([pins] of CELL.cell.toml)."""
    try:
        pins = tomllib.loads(Path(path).read_text())["pins"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CheckError(f"{path}: no [pins] ({error})") from None
    if not isinstance(pins, dict):
        raise CheckError(f"{path}: [pins] is not a table")
    return pins


def arcs_of(library, cell_name, pins):
    """Every timing arc of a cell: related pin, output, side states with the output's direction, and tables."""
    cell = liberty_read.cell(library, cell_name)
    inputs = [name for name, kind in pins.items() if kind == "input"]
    found = []
    for pin in cell.find_all("pin"):
        timings = pin.find_all("timing")
        if not timings:
            continue
        output = pin.args[0]
        if "function" not in pin.attributes:
            raise pin.error(f"cell {cell_name}, pin {output}: timing arcs but no function")
        try:
            function = boolexpr.Function(pin.attributes["function"])
        except boolexpr.ExpressionError as error:
            raise pin.error(f"cell {cell_name}, pin {output}: {error}") from None
        for timing in timings:
            related = timing.attributes.get("related_pin")
            what = f"{cell_name} {related} to {output}"
            if related not in inputs:
                raise timing.error(f"{what}: related pin is not an input of the cell source")
            kind = timing.attributes.get("timing_type", "combinational")
            if kind != "combinational":
                raise timing.error(f"{what}: timing_type {kind} is not checked yet")
            when = timing.attributes.get("when", "")
            if when:
                what += f" when {when}"
            sides = []
            try:
                condition = boolexpr.Function(when) if when else None
                for side, sense in boolexpr.sensitising_states(function, related, inputs):
                    if condition is None or condition(side):
                        sides.append((side, sense == "positive_unate"))
            except boolexpr.ExpressionError as error:
                raise timing.error(f"{what}: {error}") from None
            if not sides:
                raise timing.error(f"{what}: no state of the other inputs sensitises the arc")
            slews, loads, tables = arc_tables(timing, what)
            found.append({"cell": cell_name, "related": related, "output": output, "name": what, "sides": sides,
                          "slews": slews, "loads": loads, "tables": tables})
    if not found:
        raise cell.error(f"cell {cell_name} has no timing arcs")
    return found


# DECKS
def timeline(arc, waveform, slew, load):
    ramp = waveform_at(waveform, slew)[-1]
    transitions = [bilinear(arc["slews"], arc["loads"], arc["tables"][kind], slew, load)
                   for kind in ("rise_transition", "fall_transition")]
    window = ramp + SETTLE_NS + SETTLE_TRANSITIONS * max(transitions)
    step = max(SMALLEST_STEP_NS, min([ramp] + transitions) / STEPS_PER_EDGE)
    return {"load": load, "t1": LEAD_NS, "t2": LEAD_NS + window, "stop": LEAD_NS + 2 * window, "step": step}


def input_wave(waveform, slew, vdd, t1, t2):
    """PWL points (ns, V) of an input that rises at t1 and falls at t2 along the driver waveform."""
    _, voltages, _ = waveform
    times = waveform_at(waveform, slew)
    points = [(0.0, 0.0)]
    points += [(t1 + moment, vdd * level) for moment, level in zip(times, voltages)]
    points += [(t2 + moment, vdd * (1 - level)) for moment, level in zip(times, voltages)]
    return points


def pwl_text(points):
    return " ".join(f"{moment * 1e-9:.6e} {level:.6g}" for moment, level in points)


def measures(prefix, related, output, input_rising, rises, levels, vdd, start, end):
    """.meas lines of one output edge: delay, slew and the output's level at the end of its window (times in s)."""
    input_edge = "rise" if input_rising else "fall"
    output_edge = "rise" if rises else "fall"
    first, second = ((levels[f"lower_{output_edge}"], levels[f"upper_{output_edge}"]) if rises
                     else (levels[f"upper_{output_edge}"], levels[f"lower_{output_edge}"]))
    cross = output_edge.upper()

    # .meas prints its own line under the name it measures into, so each figure is printed again under another
    return [
        f"meas tran {prefix}_delay_m TRIG v({related}) VAL={levels[f'input_{input_edge}'] * vdd:.6g} "
        f"TD={start:.6e} {input_edge.upper()}=1 TARG v({output}) VAL={levels[f'output_{output_edge}'] * vdd:.6g} "
        f"TD={start:.6e} {cross}=1",
        f"meas tran {prefix}_slew_m TRIG v({output}) VAL={first * vdd:.6g} TD={start:.6e} {cross}=1 "
        f"TARG v({output}) VAL={second * vdd:.6g} TD={start:.6e} {cross}=1",
        f"meas tran {prefix}_end_m FIND v({output}) AT={end:.6e}",
    ] + [f"let {prefix}_{figure} = {prefix}_{figure}_m\nprint {prefix}_{figure}" for figure in ("delay", "slew", "end")]


def deck(job, levels):
    """One ngspice run: a transient at each load of one slew, each with a rising and a falling input edge."""
    arc, corner, side, positive = job["arc"], job["corner"], job["side"], job["positive"]
    vdd = corner["vdd"]
    related, output = arc["related"], arc["output"]
    first = job["points"][0]
    lines = [f"* {arc['cell']} {related} to {output} at {corner['name']}, slew {job['slew']:g} ns, between entries",
             spice.header(corner).rstrip(), f".include {Path(job['netlist']).resolve()}",
             "XDUT " + " ".join(job["ports"]) + f" {arc['cell']}"]
    for pin, kind in job["pins"].items():
        if kind in ("power", "ground"):
            lines.append(f"V{pin} {pin} 0 {vdd if kind == 'power' else 0}")
    wave = input_wave(job["waveform"], job["slew"], vdd, first["t1"], first["t2"])
    lines.append(f"VIN_{related} {related} 0 pwl({pwl_text(wave)})")
    for pin, value in side.items():
        lines.append(f"VIN_{pin} {pin} 0 {vdd if value else 0}")
    outputs = [name for name, kind in job["pins"].items() if kind == "output"]
    for name in outputs:
        lines.append(f"CLOAD_{name} {name} 0 {first['load'] * 1e-12:.6e}")

    lines += [".control", "option numdgt=10"]
    for number, point in enumerate(job["points"]):
        if number:
            wave = input_wave(job["waveform"], job["slew"], vdd, point["t1"], point["t2"])
            lines.append(f"alter @vin_{related}[pwl] = [ {pwl_text(wave)} ]")
            for name in outputs:
                lines.append(f"alter cload_{name} = {point['load'] * 1e-12:.6e}")
        lines.append(f"tran {point['step'] * 1e-9:.6e} {point['stop'] * 1e-9:.6e} 0 {point['step'] * 1e-9:.6e}")
        # The last window ends a step short of the stop, where ngspice may end a rounding error early
        windows = ((point["t1"], point["t2"], True), (point["t2"], point["stop"] - point["step"], False))
        for start, end, input_rising in windows:
            rises = input_rising == positive
            prefix = f"p{number}_{'rise' if rises else 'fall'}"
            lines += measures(prefix, related, output, input_rising, rises, levels, vdd, start * 1e-9, end * 1e-9)
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_point(values, number, vdd, derate):
    """Delays and slews (ns) of one transient, from the printed .meas values; an unsettled output is refused."""
    figures = {}
    for edge in ("rise", "fall"):
        prefix = f"p{number}_{edge}"
        for figure in ("delay", "slew", "end"):
            if not math.isfinite(values[f"{prefix}_{figure}"]):
                raise measure.MeasureError(f"ngspice gives {values[f'{prefix}_{figure}']} for the {figure} "
                                           f"of the output's {edge}")
        end = values[f"{prefix}_end"]
        rail = vdd if edge == "rise" else 0.0
        if abs(end - rail) > measure.SETTLE_SHARE * vdd:
            raise measure.MeasureError(f"output ends its {edge} at {end:.4g} V, not within "
                                       f"{measure.SETTLE_SHARE:.0%} of {rail:g} V")
        delay = values[f"{prefix}_delay"] * 1e9
        slew = values[f"{prefix}_slew"] * 1e9
        if slew <= 0:
            raise measure.MeasureError(f"output passes its slew thresholds out of order on its {edge}")
        figures[f"cell_{edge}"] = delay
        figures[f"{edge}_transition"] = slew / derate
    return figures


# RUNS
def jobs_for(corner, arc, waveform, netlist, ports, pins):
    jobs = []
    for slew, loads in check_points(arc["slews"], arc["loads"]):
        if not loads:
            continue
        points = [timeline(arc, waveform, slew, load) for load in loads]
        for side, positive in arc["sides"]:
            state = f" with {boolexpr.when(side)}" if side else ""
            jobs.append({"corner": corner, "arc": arc, "side": side, "positive": positive, "slew": slew,
                         "points": points, "waveform": waveform, "netlist": netlist, "ports": ports, "pins": pins,
                         "what": f"{arc['name']}{state} at {corner['name']}, slew {slew:g} ns"})
    return jobs


def run_job(worker, job, levels):
    log = worker.run(deck(job, levels), [])
    names = [f"p{number}_{edge}_{figure}" for number in range(len(job["points"]))
             for edge in ("rise", "fall") for figure in ("delay", "slew", "end")]
    values = spice.printed_values(log, names)
    figures = []
    for number, point in enumerate(job["points"]):
        try:
            figures.append(read_point(values, number, job["corner"]["vdd"], levels["derate"]))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"load {point['load']:g} pF: {error}") from None
    return figures


def slowest(results):
    """Per (arc key, slew, load, table), the greatest figure over the side states, as the table must give it.

    results holds (arc key, side when, slew, load, {table: ns}).
    """
    found = {}
    for key, when, slew, load, figures in results:
        for kind, value in figures.items():
            found.setdefault((key, slew, load, kind), []).append((when, value))
    return {point: measure.worst(candidates) for point, candidates in found.items()}


def compare(arcs, worst):
    """Rows of every checked point: arc key, table, slew, load, ngspice, table value, error, share, state."""
    order = {key: position for position, key in enumerate(arcs)}
    rows = []
    for (key, slew, load, kind), (when, simulated) in sorted(worst.items(),
                                                             key=lambda item: (order[item[0][0]], item[0][1:])):
        arc = arcs[key]
        table = bilinear(arc["slews"], arc["loads"], arc["tables"][kind], slew, load, f"{key[1]}, {kind}")
        error, share = judge(simulated, table)
        rows.append({"corner": key[0], "arc": key[1], "table": kind, "slew": slew, "load": load,
                     "ngspice": simulated, "liberty": table, "error": error, "share": share, "when": when})
    return rows


# REPORT
def summary(rows):
    """Per corner, arc and table: points, misses and the row of its greatest share."""
    tables = {}
    for row in rows:
        entry = tables.setdefault((row["corner"], row["arc"], row["table"]), {"points": 0, "misses": 0, "worst": None})
        entry["points"] += 1
        entry["misses"] += row["share"] > 1
        if entry["worst"] is None or row["share"] > entry["worst"]["share"]:
            entry["worst"] = row
    return tables


def report_text(rows, command, libraries):
    tables = summary(rows)
    misses = sum(entry["misses"] for entry in tables.values())
    checked = ", ".join(f"{path} (sha256 {digest[:12]})" for path, digest in libraries.items())
    lines = ["# Liberty tables between their entries", "",
             f"Written by char/interpolation.py (`{command}`) on {checked}.", "",
             f"Each point is the ngspice figure of the extracted netlist against the table's bilinear value, allowed "
             f"{SHARE:.0%} of the smaller of the two or {SLACK_NS * 1000:g} ps. Share is the error over its "
             f"allowance, so a share above 1 is a miss. The points are every slew of the index and every midpoint "
             f"of its intervals, each against every load of the index, every midpoint of its intervals and "
             f"{' and '.join(f'{load * 1000:g}' for load in FIXED_LOADS_PF)} fF, less the grid entries "
             f"themselves. Power tables are not checked between their entries.", "",
             f"{len(rows)} points in {len(tables)} tables, {misses} missing.", "",
             "| corner | arc | table | points | misses | worst slew (ns) | worst load (pF) | ngspice (ps) "
             "| Liberty (ps) | error (ps) | share |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, arc, kind), entry in tables.items():
        worst = entry["worst"]
        lines.append(f"| {corner} | {arc} | {kind} | {entry['points']} | {entry['misses']} | {worst['slew']:.6g} "
                     f"| {worst['load']:.6g} | {worst['ngspice'] * 1000:.1f} | {worst['liberty'] * 1000:.1f} "
                     f"| {worst['error'] * 1000:+.1f} | {worst['share']:.2f} |")
    return "\n".join(lines) + "\n", misses


def pending_rows(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}") from None
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")}


def verdict(misses, listed, row):
    """(exit status, line): misses need their pending row, and a row with nothing missing must go."""
    if misses and listed:
        return 0, f"interpolation: {misses} points miss, listed in signoff/pending as {row}"
    if misses:
        return 1, f"interpolation: {misses} points miss, and signoff/pending has no row {row}"
    if listed:
        return 1, f"interpolation: every point holds, so the row {row} must be dropped from signoff/pending"
    return 0, "interpolation: every point holds"


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="interpolation",
                                     description="Liberty delay and slew tables against ngspice between entries")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="*", default=[])
    parser.add_argument("--lib-dir", default="build/lib")
    parser.add_argument("--limits", default="signoff/pixcount.limits.toml")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/interpolation")
    parser.add_argument("--report", type=Path, default=Path("build/interpolation/report.md"))
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--row", default=DEFAULT_ROW)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if options.jobs < 1:
            raise CheckError("--jobs must be at least 1")
        listed = options.row in pending_rows(options.pending)
        corners = load_corners(options.limits, options.corners)
        arcs, jobs, levels_of, libraries = {}, [], {}, {}
        for corner in corners:
            path = Path(options.lib_dir) / Path(corner["lib"][0]).name
            library = liberty_read.read(path)
            libraries[path] = hashlib.sha256(path.read_bytes()).hexdigest()
            levels_of[corner["name"]] = thresholds(library)
            waveform = driver_waveform(library)
            for name in options.cells:
                pins = cell_pins(Path(options.cells_dir) / name / f"{name}.cell.toml")
                netlist = Path(options.extracted) / f"{name}.spice"
                ports = spice.subckt_ports(netlist, name)
                for arc in arcs_of(library, name, pins):
                    key = (corner["name"], arc["name"])
                    if key in arcs:
                        raise CheckError(f"{arc['name']} at {corner['name']}: two timing groups of one arc")
                    arcs[key] = arc
                    arc["key"] = key
                    jobs += jobs_for(corner, arc, waveform, netlist, ports, pins)
        if not jobs:
            raise CheckError("no point to check")

        pool = Pool(options.jobs, options.work)
        figures = pool.run(jobs, lambda worker, job: run_job(worker, job, levels_of[job["corner"]["name"]]))
        results = [(job["arc"]["key"], boolexpr.when(job["side"]), job["slew"], point["load"], found)
                   for job, points in zip(jobs, figures) for point, found in zip(job["points"], points)]
        rows = compare(arcs, slowest(results))
        command = "char/interpolation.py " + " ".join(argv if argv is not None else sys.argv[1:])
        text, misses = report_text(rows, command, libraries)
        options.report.parent.mkdir(parents=True, exist_ok=True)
        options.report.write_text(text)
        options.report.with_suffix(".json").write_text(json.dumps(rows, indent=1) + "\n")
    except (CharError, spice.SpiceError, liberty_read.LibertyError, boolexpr.ExpressionError) as error:
        print(f"interpolation: error: {error}", file=sys.stderr)
        return 1

    status, line = verdict(misses, listed, options.row)
    print(f"interpolation: {len(rows)} points, {pool.runs()} ngspice runs, {time.monotonic() - start:.1f} s "
          f"on {options.jobs} workers; wrote {options.report}")
    print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
