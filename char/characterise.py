import argparse
import json
import math
import os
import queue
import re
import sys
import threading
import time
import tomllib
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    __package__ = "char"

from char import boolexpr, measure, spice
from char.liberty_write import library_text


class CharError(Exception):
    pass


# GRID
# The kit's input slew and load indices of sg13g2_stdcell (ns and pF), which ours hold among their entries
KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Delay and slew bend most at light loads and fast inputs, where the kit's intervals are too wide for the tables
# to hold between their entries, so 0.05 ns and 0.004 and 0.01 pF are added. Loads scale with drive.
SLEWS = (0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Straight ramp, as a share of the swing over a share of its full duration
RAMP = ((0.0, 0.0), (1.0, 1.0))
WAVEFORM_VOLTAGES = (0.0, 0.2, 0.5, 0.8, 1.0)

# TIMELINE
LEAD_NS = 0.05
SETTLE_NS = 0.5
SETTLE_NS_PER_PF = 40.0        # about eight time constants of an X1 output at ss
POINTS_PER_EDGE = 10


def check_index(name, values, kit):
    if len(values) < 2:
        raise CharError(f"{name} index holds {len(values)} values, at least 2 are needed")
    if values[0] <= 0:
        raise CharError(f"{name} index starts at {values[0]}, which is not positive")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise CharError(f"{name} index does not increase")
    missing = [entry for entry in kit if entry not in values]
    if missing:
        raise CharError(f"{name} index lacks the kit's entries {', '.join(f'{entry:g}' for entry in missing)}")
    return tuple(values)


def scaled_loads(drive):
    return [base * drive for base in LOADS]


def ramp_ns(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def waveform_times():
    """Times of the driver waveform at WAVEFORM_VOLTAGES for every slew, for the Liberty's normalized_driver_waveform."""
    rows = []
    for slew in SLEWS:
        shares = [share for share, _ in RAMP]
        volts = [level for _, level in RAMP]
        rows.append([ramp_ns(slew) * interpolate(volts, shares, level) for level in WAVEFORM_VOLTAGES])
    return rows


def interpolate(xs, ys, x):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise CharError(f"{x} lies outside the driver waveform")


def drive_of(name):
    match = re.search(r"_X(\d+)$", name)
    if not match or int(match.group(1)) < 1:
        raise CharError(f"{name}: a logic cell's name must end in _X<drive>, with a drive of 1 or more")
    return int(match.group(1))


# PROJECT FILES
def load_corners(limits_path, names):
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{limits_path}: {error}") from None
    corners = {}
    for entry in limits.get("corner", []):
        for key in ("name", "process", "vdd", "temp", "lib"):
            if key not in entry:
                raise CharError(f"{limits_path}: a corner has no {key}")
        corners[entry["name"]] = entry
    if not corners:
        raise CharError(f"{limits_path}: no [[corner]]")
    chosen = names or list(corners)
    for name in chosen:
        if name not in corners:
            raise CharError(f"{limits_path}: no corner {name}")
    return [corners[name] for name in chosen]


def load_template(path):
    try:
        site = tomllib.loads(Path(path).read_text())["site"]
        return float(site["width"]), float(site["height"])
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CharError(f"{path}: no site width and height ({error})") from None


class Cell:
    def __init__(self, name, cells_dir, extracted_dir, site):
        self.name = name
        path = Path(cells_dir) / name / f"{name}.cell.toml"
        try:
            source = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CharError(f"{name}: {path}: {error}") from None
        try:
            self.kind = source["cell"]["kind"]
            self.area = source["cell"]["sites"] * site[0] * site[1]
        except (KeyError, TypeError):
            raise CharError(f"{name}: {path} gives no [cell] kind and sites") from None
        self.pins = source.get("pins", {})
        self.inputs = [pin for pin, kind in self.pins.items() if kind == "input"]
        self.outputs = [pin for pin, kind in self.pins.items() if kind == "output"]
        self.supplies = [pin for pin, kind in self.pins.items() if kind == "power"]
        self.grounds = [pin for pin, kind in self.pins.items() if kind == "ground"]
        if any(kind == "inout" for kind in self.pins.values()):
            raise CharError(f"{name}: inout pins are not characterised yet")
        self.netlist = Path(extracted_dir) / f"{name}.spice"
        try:
            self.ports = spice.subckt_ports(self.netlist, name)
        except spice.SpiceError as error:
            raise CharError(str(error)) from None
        if sorted(port.lower() for port in self.ports) != sorted(pin.lower() for pin in self.pins):
            raise CharError(f"{name}: ports {' '.join(self.ports)} of {self.netlist} differ from the pins of {path}")

        texts = source.get("function", {})
        if self.kind == "logic":
            self.drive = drive_of(name)
            if sorted(texts) != sorted(self.outputs):
                raise CharError(f"{name}: [function] must give every output ({' '.join(self.outputs)})")
            try:
                self.functions = {out: boolexpr.Function(text) for out, text in texts.items()}
            except boolexpr.ExpressionError as error:
                raise CharError(f"{name}: {error}") from None
            for out, function in self.functions.items():
                unknown = set(function.pins) - set(self.inputs)
                if unknown:
                    raise CharError(f"{name}: function of {out} reads {' '.join(sorted(unknown))}, not inputs")
        else:
            self.drive = 1
            self.functions = {}
            if self.inputs or self.outputs:
                raise CharError(f"{name}: a {self.kind} cell with signal pins is not characterised yet")

    def arcs(self):
        """(input, side state, {output: True where it follows the input}) for every side state of every input.

        The outputs are empty in a state where the input switches none, and such a run gives the input's own power.
        """
        found = []
        for pin in self.inputs:
            others = [name for name in self.inputs if name != pin]
            sides = {tuple(side.items()): {} for side in boolexpr.states(others)}
            for out, function in self.functions.items():
                for side, sense in boolexpr.sensitising_states(function, pin, self.inputs):
                    sides[tuple(side.items())][out] = sense == "positive_unate"
            if not any(sides.values()):
                raise CharError(f"{self.name}: input {pin} switches no output in any state")
            for key, outputs in sides.items():
                found.append((pin, dict(key), outputs))
        return found

    def steady_levels(self, pin, side, outputs):
        """Logic level of every output that the input leaves alone in this side state."""
        return {out: function({**side, pin: 0}) for out, function in self.functions.items() if out not in outputs}


# DECKS
def instance(cell, suffix=""):
    return f"XDUT{suffix} " + " ".join(f"{port}{suffix}" for port in cell.ports) + f" {cell.name}"


def supply_sources(cell, vdd, suffix=""):
    lines, supplies = [], {}
    for pin in cell.supplies:
        lines.append(f"V{pin}{suffix} {pin}{suffix} 0 {vdd}")
        supplies[f"v{pin}{suffix}".lower()] = vdd
    for pin in cell.grounds:
        lines.append(f"V{pin}{suffix} {pin}{suffix} 0 0")
        supplies[f"v{pin}{suffix}".lower()] = 0.0
    return lines, supplies


def leakage_deck(cell, corner):
    vdd = corner["vdd"]
    lines = [f"* {cell.name} leakage at {corner['name']}", spice.header(corner).rstrip(),
             f".include {cell.netlist.resolve()}"]
    states = list(boolexpr.states(cell.inputs))
    prints = []
    for number, state in enumerate(states):
        suffix = f"_s{number}"
        lines.append(instance(cell, suffix))
        sources, supplies = supply_sources(cell, vdd, suffix)
        lines += sources
        for pin, value in state.items():
            lines.append(f"VIN_{pin}{suffix} {pin}{suffix} 0 {vdd if value else 0}")
            supplies[f"vin_{pin}{suffix}".lower()] = vdd if value else 0.0
        terms = " ".join(f"- {volts:g} * i({name})" for name, volts in supplies.items())
        prints.append(f"let leak{number} = 0 {terms}")
        prints.append(f"print leak{number}")
    lines += [".control", "op"] + prints + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", states


def edge_points(start, ramp, low, high):
    return [(start + ramp * share, low + (high - low) * level) for share, level in RAMP]


def input_points(timing, slew, vdd):
    ramp = ramp_ns(slew) * 1e-9
    return [(0.0, 0.0)] + edge_points(timing["t1"], ramp, 0.0, vdd) + edge_points(timing["t2"], ramp, vdd, 0.0)


def transient_deck(cell, corner, job):
    """One ngspice run for a row of the grid: a transient with both edges at each load."""
    vdd = corner["vdd"]
    pin, side = job["pin"], job["side"]
    first = job["points"][0]
    lines = [f"* {cell.name} {pin} at {corner['name']}, slew {job['slew']} ns",
             spice.header(corner).rstrip(), f".include {cell.netlist.resolve()}", instance(cell)]
    sources, supplies = supply_sources(cell, vdd)
    lines += sources
    lines.append(f"VIN_{pin} {pin} 0 {spice.pwl(input_points(first, job['slew'], vdd))}")
    for other, value in side.items():
        lines.append(f"VIN_{other} {other} 0 {vdd if value else 0}")
    for out in cell.outputs:
        lines.append(f"CLOAD_{out} {out} 0 {first['load'] * 1e-12:.6e}")
    vectors = [f"v({pin})"] + [f"v({out})" for out in cell.outputs] + [f"i(vin_{pin})"] + \
              [f"i({name})" for name in supplies]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for point in job["points"]:
        if point is not first:
            points = " ".join(f"{t:.6e} {v:.6g}" for t, v in input_points(point, job["slew"], vdd))
            lines.append(f"alter @vin_{pin}[pwl] = [ {points} ]")
            for out in cell.outputs:
                lines.append(f"alter cload_{out} = {point['load'] * 1e-12:.6e}")
        lines += [f"tran {point['step']:.6e} {point['stop']:.6e} 0 {point['step']:.6e}",
                  f"wrdata {point['file']} " + " ".join(vectors), "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors, supplies


def timeline(cell, slew, load):
    ramp = ramp_ns(slew)
    window = ramp + SETTLE_NS + SETTLE_NS_PER_PF * load / cell.drive
    transition = 0.01 + 7.0 * load / cell.drive
    step = max(5e-4, min(ramp, transition) / POINTS_PER_EDGE)
    t1 = LEAD_NS
    t2 = t1 + window
    return {"load": load, "t1": t1 * 1e-9, "t2": t2 * 1e-9, "stop": (t2 + window) * 1e-9, "step": step * 1e-9}


# MEASUREMENT
def measure_transient(corner, job, point, waves, supplies):
    vdd = corner["vdd"]
    pin = job["pin"]
    t1, t2, stop = point["t1"], point["t2"], point["stop"]
    if len(job["outputs"]) > 1:
        raise measure.MeasureError("an edge that switches several outputs is not split into pin energies yet")
    result = {"outputs": {}, "charge": {}, "own": {}}
    for input_rising, start, end in ((True, t1, t2), (False, t2, stop)):
        energy = measure.supply_energy(waves, supplies, start, end)
        energy -= measure.supply_power(waves, supplies, end) * (end - start)
        for out, level in job["steady"].items():
            measure.steady(waves, out, level * vdd, start, end, vdd, DELAY_SHARE)
        if not job["outputs"]:
            result["own"]["rise" if input_rising else "fall"] = energy * 1e12
        for out, positive in job["outputs"].items():
            output_rising = input_rising == positive
            delay, slew = measure.edge(waves, pin, out, input_rising, output_rising, start, end, vdd,
                                       DELAY_SHARE, SLEW_LOW, SLEW_HIGH)
            if output_rising:
                energy -= point["load"] * 1e-12 * vdd * vdd
            edge = "rise" if output_rising else "fall"
            result["outputs"][(out, edge)] = {"delay": delay * 1e9, "slew": slew * 1e9, "energy": energy * 1e12}
        charge = measure.pin_charge(waves, f"vin_{pin}", start, end)
        capacitance = (charge if input_rising else -charge) / vdd
        if capacitance <= 0:
            raise measure.MeasureError(f"input {pin} takes no charge on its {'rising' if input_rising else 'falling'} edge")
        result["charge"]["rise" if input_rising else "fall"] = capacitance * 1e12
    return result


# RUNNER
PROGRESS_LINES = 40             # at most this many progress lines for one call


def progress_due(done, total):
    """True where a progress line is printed: after every run up to PROGRESS_LINES runs, else every few runs."""
    stride = math.ceil(total / PROGRESS_LINES)
    return done == total or done % stride == 0


def progress_line(done, total, cell, corner):
    return f"characterise: {done} of {total} runs done, last {cell} at {corner}"


class Pool:
    def __init__(self, count, work):
        self.workers = [spice.Worker(Path(work) / f"worker{number}") for number in range(count)]

    def run(self, jobs, action, progress=None):
        """Run action(worker, job) for every job on the workers; the first failure stops the rest.

        progress(done, total, job) is called, one call at a time, after each job that succeeds.
        """
        pending = queue.Queue()
        for number, job in enumerate(jobs):
            pending.put((number, job))
        results = [None] * len(jobs)
        failures = []
        finished = threading.Lock()
        done = 0

        def serve(worker):
            nonlocal done
            while not failures:
                try:
                    number, job = pending.get_nowait()
                except queue.Empty:
                    return
                try:
                    results[number] = action(worker, job)
                except (spice.SpiceError, measure.MeasureError, CharError) as error:
                    failures.append((number, f"{job['what']}: {error}"))
                    continue
                except Exception as error:
                    failures.append((number, f"{job['what']}: {type(error).__name__}: {error}"))
                    continue
                with finished:
                    done += 1
                    if progress is not None:
                        progress(done, len(jobs), job)

        threads = [threading.Thread(target=serve, args=(worker,)) for worker in self.workers]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if failures:
            raise CharError(min(failures)[1])
        return results

    def runs(self):
        return sum(worker.runs for worker in self.workers)

    def seconds(self):
        return sum(worker.seconds for worker in self.workers)


def row_name(cell, corner, job):
    return (f"{cell.name} at {corner['name']}, input {job['pin']}"
            + (f" with {boolexpr.when(job['side'])}" if job["side"] else "") + f", slew[{job['i']}] {job['slew']} ns")


def point_label(point):
    return f"load[{point['j']}] {point['load']:.6g} pF"


def characterise(cells, corners, pool):
    jobs = []
    for corner in corners:
        for cell in cells:
            jobs.append({"type": "leakage", "cell": cell, "corner": corner,
                         "what": f"{cell.name} at {corner['name']}, leakage"})
            for pin, side, outputs in cell.arcs():
                for i, slew in enumerate(SLEWS):
                    job = {"type": "edges", "cell": cell, "corner": corner, "pin": pin, "side": side,
                           "outputs": outputs, "steady": cell.steady_levels(pin, side, outputs),
                           "i": i, "slew": slew, "points": []}
                    for j, load in enumerate(scaled_loads(cell.drive)):
                        point = timeline(cell, slew, load)
                        point.update({"j": j, "file": f"load{j}.txt"})
                        job["points"].append(point)
                    job["what"] = row_name(cell, corner, job)
                    jobs.append(job)

    def action(worker, job):
        cell, corner = job["cell"], job["corner"]
        if job["type"] == "leakage":
            deck, states = leakage_deck(cell, corner)
            log = worker.run(deck, [])
            names = [f"leak{number}" for number in range(len(states))]
            values = spice.printed_values(log, names)
            return [(state, values[name] * 1e12) for state, name in zip(states, names)]

        deck, vectors, supplies = transient_deck(cell, corner, job)
        files = [point["file"] for point in job["points"]]
        try:
            worker.run(deck, files)
        except spice.SpiceError as error:
            # Name the first grid point whose transient left no waveform
            for point in job["points"]:
                if not (worker.folder / point["file"]).is_file():
                    raise spice.SpiceError(f"{point_label(point)}: {error}") from None
            raise
        results = []
        for point in job["points"]:
            try:
                waves = measure.read_wrdata(worker.folder / point["file"], vectors)
                results.append(measure_transient(corner, job, point, waves, supplies))
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{point_label(point)}: {error}") from None
        return results

    def progress(done, total, job):
        if progress_due(done, total):
            print(progress_line(done, total, job["cell"].name, job["corner"]["name"]), flush=True)

    results = pool.run(jobs, action, progress)
    measured = []
    for job, result in zip(jobs, results):
        if job["type"] == "leakage":
            measured.append((job, result))
            continue
        for point, point_result in zip(job["points"], result):
            measured.append(({**job, "j": point["j"], "load": point["load"]}, point_result))
    return measured


# ASSEMBLY
def cell_entry(cell, corner, measured):
    """The Liberty figures of one cell at one corner, as library_text takes them."""
    jobs = [(job, result) for job, result in measured if job["corner"] is corner and job["cell"] is cell]
    leakage_states = []
    for job, result in jobs:
        if job["type"] == "leakage":
            for state, power in result:
                if power < 0:
                    raise CharError(f"{cell.name} at {corner['name']}: negative leakage in state {state}")
                leakage_states.append((boolexpr.when(state) if state else "", power))
    mean = sum(power for _, power in leakage_states) / len(leakage_states)
    entry = {"name": cell.name, "area": cell.area, "drive": cell.drive, "leakage": mean,
             "leakage_states": [(when, power) for when, power in leakage_states if when],
             "physical_only": cell.kind != "logic", "pins": []}
    if cell.kind == "logic":
        entry["pins"] = cell_pins(cell, corner, jobs)
    return entry


def grid(values_by_point, what):
    rows = []
    for i in range(len(SLEWS)):
        row = []
        for j in range(len(LOADS)):
            if (i, j) not in values_by_point:
                raise CharError(f"{what}: no value at slew[{i}] load[{j}]")
            row.append(values_by_point[(i, j)])
        rows.append(row)
    return rows


def input_power(entries, what):
    """Power of an input in the states where it switches no output, as the kit's sg13g2_nand2b_1 gives it.

    entries holds (when, slew index, load index, {"rise": pJ, "fall": pJ}). Each state gets a row over the slews with
    the greatest entry over the loads, and a last row with no when takes the greatest over the states.
    """
    states = {}
    for when, i, j, energies in entries:
        if not when:
            raise CharError(f"{what}: a state that switches no output has no when")
        found = states.setdefault(when, {})
        if (i, j) in found:
            raise CharError(f"{what}, when {when}: two values at slew[{i}] load[{j}]")
        found[(i, j)] = energies
    rows = []
    for when, found in states.items():
        row = {"when": when}
        for edge in ("rise", "fall"):
            table = grid({point: energies[edge] for point, energies in found.items()}, f"{what}, when {when}")
            row[edge] = [measure.worst(list(enumerate(values)))[1] for values in table]
        rows.append(row)
    if rows:
        rows.append({"when": "", **{edge: [measure.worst([(row["when"], row[edge][i]) for row in rows])[1]
                                           for i in range(len(SLEWS))] for edge in ("rise", "fall")}})
    return rows


def cell_pins(cell, corner, jobs):
    edges = [(job, result) for job, result in jobs if job["type"] == "edges"]
    pins = []
    for pin in cell.inputs:
        charges = {"rise": [], "fall": []}
        for job, result in edges:
            if job["pin"] == pin:
                for edge in charges:
                    charges[edge].append(result["charge"][edge])
        if not charges["rise"]:
            raise CharError(f"{cell.name} at {corner['name']}: no capacitance measured on {pin}")
        rise = sum(charges["rise"]) / len(charges["rise"])
        fall = sum(charges["fall"]) / len(charges["fall"])
        own = [(boolexpr.when(job["side"]), job["i"], job["j"], result["own"])
               for job, result in edges if job["pin"] == pin and not job["outputs"]]
        pins.append({"name": pin, "direction": "input", "capacitance": (rise + fall) / 2,
                     "rise_capacitance": rise, "fall_capacitance": fall,
                     "rise_range": (min(charges["rise"]), max(charges["rise"])),
                     "fall_range": (min(charges["fall"]), max(charges["fall"])),
                     "power": input_power(own, f"{cell.name} at {corner['name']}, power of input {pin}")})
    for out in cell.outputs:
        arcs = []
        for pin in cell.inputs:
            found = boolexpr.sensitising_states(cell.functions[out], pin, cell.inputs)
            if not found:
                continue
            tables = {}
            for kind, edge, figure in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                                       ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew"),
                                       ("rise_power", "rise", "energy"), ("fall_power", "fall", "energy")):
                points = {}
                for job, result in edges:
                    if job["pin"] != pin or (out, edge) not in result["outputs"]:
                        continue
                    value = result["outputs"][(out, edge)][figure]
                    points.setdefault((job["i"], job["j"]), []).append((boolexpr.when(job["side"]), value))
                slowest = {point: measure.worst(candidates)[1] for point, candidates in points.items()}
                tables[kind] = grid(slowest, f"{cell.name} at {corner['name']}, {kind} of {pin} to {out}")
            arcs.append({"related": pin, "sense": boolexpr.timing_sense(found), **tables})
        loads = scaled_loads(cell.drive)
        pins.append({"name": out, "direction": "output", "function": cell.functions[out].text,
                     "max_capacitance": loads[-1], "loads": loads, "arcs": arcs})
    return pins


def library_for(corner, entries):
    drives = {entry["drive"] for entry in entries if not entry["physical_only"]} or {1}
    conditions = f"{corner['name']}_{corner['vdd']:.2f}V_{corner['temp']:g}C".replace(".", "p")
    about = (f"pixcount at {corner['name']}: process {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
             f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}")
    return {
        "name": Path(corner["lib"][0]).stem,
        "generated": "Generated by char/characterise.py from the netlists of signoff extract; do not edit.",
        "about": about, "corner": corner, "conditions": conditions,
        "delay_share": DELAY_SHARE, "slew_low": SLEW_LOW, "slew_high": SLEW_HIGH,
        "slews": SLEWS, "loads": {drive: scaled_loads(drive) for drive in sorted(drives)},
        "waveform": {"voltages": WAVEFORM_VOLTAGES, "times": waveform_times()},
        "cells": entries,
    }


# CELL RESULTS
# Floats go through JSON as their shortest repr, which reads back to the same value, so a Liberty merged from
# these files is byte for byte the one that a single run over every cell writes.
def results_text(cell, corners, entries):
    return json.dumps({"cell": cell, "corners": [{"corner": corner, "entry": entry}
                                                 for corner, entry in zip(corners, entries)]}, indent=1) + "\n"


def read_results(folder, name, corners):
    """The entries of one cell at the given corners, from folder/NAME.json."""
    path = Path(folder) / f"{name}.json"
    try:
        found = json.loads(path.read_text())
    except OSError as error:
        raise CharError(f"{name}: no results {path} ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise CharError(f"{name}: {path} is not JSON ({error})") from None
    try:
        if found["cell"] != name:
            raise CharError(f"{name}: {path} holds the results of {found['cell']}")
        stored = {item["corner"]["name"]: item for item in found["corners"]}
        entries = []
        for corner in corners:
            item = stored.get(corner["name"])
            if item is None:
                raise CharError(f"{name}: {path} has no results at {corner['name']}")
            if item["corner"] != corner:
                raise CharError(f"{name}: {path} was measured at another {corner['name']} corner than the limits give")
            if item["entry"]["name"] != name:
                raise CharError(f"{name}: {path} holds an entry of {item['entry']['name']}")

            # Render the cell alone, so that a damaged entry is named here and not in the merged library
            library_text(library_for(corner, [item["entry"]]))
            entries.append(item["entry"])
    except (KeyError, TypeError, IndexError, ValueError) as error:
        raise CharError(f"{name}: {path} is garbled ({type(error).__name__}: {error})") from None
    return entries


def write_all(texts):
    """Write every file beside its place first and rename them last, so a failed write leaves none of them."""
    temporaries = []
    try:
        for path, text in texts.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary = path.with_name(path.name + ".tmp")
            temporaries.append(temporary)
            temporary.write_text(text)
    except OSError:
        for temporary in temporaries:
            temporary.unlink(missing_ok=True)
        raise
    for path in texts:
        os.replace(path.with_name(path.name + ".tmp"), path)
    return list(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterise", description="Liberty of the pixcount cells from ngspice")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="*", default=[])
    parser.add_argument("--limits", default="signoff/pixcount.limits.toml")
    parser.add_argument("--template", default="tech/template.toml")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    chosen = parser.add_mutually_exclusive_group()
    chosen.add_argument("--results", type=Path, help="write each cell's figures to RESULTS/CELL.json, no Liberty")
    chosen.add_argument("--merge", type=Path, metavar="RESULTS",
                        help="write the Liberty from RESULTS/CELL.json of every cell, with no simulation")
    options = parser.parse_args(argv)

    pool, wall = None, 0.0
    try:
        check_index("slew", SLEWS, KIT_SLEWS)
        check_index("load", LOADS, KIT_LOADS)
        if options.jobs < 1:
            raise CharError("--jobs must be at least 1")
        corners = load_corners(options.limits, options.corners)
        if options.merge:
            entries = {name: read_results(options.merge, name, corners) for name in options.cells}
        else:
            site = load_template(options.template)
            cells = [Cell(name, options.cells_dir, options.extracted, site) for name in options.cells]
            pool = Pool(options.jobs, options.work)
            start = time.monotonic()
            measured = characterise(cells, corners, pool)
            wall = time.monotonic() - start
            entries = {cell.name: [cell_entry(cell, corner, measured) for corner in corners] for cell in cells}

        if options.results:
            texts = {options.results / f"{name}.json": results_text(name, corners, found)
                     for name, found in entries.items()}
        else:
            texts = {}
            for number, corner in enumerate(corners):
                try:
                    library = library_for(corner, [entries[name][number] for name in options.cells])
                    texts[Path(options.out) / Path(corner["lib"][0]).name] = library_text(library)
                except (KeyError, TypeError, IndexError, ValueError) as error:
                    raise CharError(f"results at {corner['name']} are garbled "
                                    f"({type(error).__name__}: {error})") from None
    except (CharError, spice.SpiceError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1

    try:
        written = write_all(texts)
    except OSError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"characterise: wrote {path}")
    if pool is not None:
        runs = pool.runs()
        print(f"characterise: {runs} ngspice runs, {pool.seconds() / runs:.2f} s per run, "
              f"{wall:.1f} s on {options.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
