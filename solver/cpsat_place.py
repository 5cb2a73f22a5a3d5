#!/usr/bin/env python3
import argparse
import json
import math
import sys
import time
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

try:
    from ortools.sat.python import cp_model
except ImportError as error:
    sys.exit(f"cpsat_place: OR-Tools cannot be imported into {sys.executable}: {error}")

SEED = 1
RULES = ("site_width", "gate_length", "gat_b", "cnt_a", "cnt_c", "cnt_f", "act_b", "pad", "pad_offset_max",
         "edge_activ", "edge_gatpoly")
ROWS = ("nmos", "pmos")


class ProblemError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    fold: int
    row: str
    gate: str
    source: str
    drain: str
    width: int


@dataclass(frozen=True)
class Lengths:
    site: int
    same_gate: int
    different_gate: int
    contacted: int
    diffusion_break: int
    pad_offset: int
    pad_to_line: int
    pad_to_pad: int
    gate_edge: int
    pad_edge: int


@dataclass
class Problem:
    cell: str
    grid: int
    max_sites: int
    time_limit: float
    lengths: Lengths  # in grid steps
    fingers: list
    uncontacted: set


# READING
def field(entry, key, kind, where):
    if not isinstance(entry, dict) or key not in entry:
        raise ProblemError(f"{where} has no '{key}'")
    value = entry[key]
    # bool is a subclass of int, so it is kept out of the numeric fields explicitly
    if isinstance(value, bool) and kind is not bool:
        raise ProblemError(f"{where}: '{key}' must be a number, not {json.dumps(value)}")
    if kind is float:
        kind = (int, float)
    if not isinstance(value, kind):
        raise ProblemError(f"{where}: '{key}' has the wrong type ({json.dumps(value)})")
    return value


def positive(value, name):
    if not math.isfinite(value) or value <= 0:
        raise ProblemError(f"{name} must be positive, not {value}")
    return value


def derived_lengths(rules, grid, cell):
    r = {}
    for key in RULES:
        value = field(rules, key, int, "rules")
        if value < 0 or (value == 0 and key in ("site_width", "gate_length", "pad")):
            raise ProblemError(f"rule {key} of {value} nm is out of range")
        r[key] = Fraction(value)

    # Pitch, pad and edge rules of the placement note, in nm
    nm = {
        "site": r["site_width"],
        "same_gate": r["gate_length"] + r["gat_b"],
        "different_gate": r["pad"] + r["gat_b"],
        "contacted": r["gate_length"] + 2 * r["cnt_f"] + r["cnt_a"],
        "diffusion_break": r["gate_length"] + 2 * (r["cnt_f"] + r["cnt_a"] + r["cnt_c"]) + r["act_b"],
        "pad_offset": r["pad_offset_max"],
        "pad_to_line": r["pad"] / 2 + r["gat_b"] + r["gate_length"] / 2,
        "pad_to_pad": r["pad"] + r["gat_b"],
        "gate_edge": r["gate_length"] / 2 + r["cnt_f"] + r["cnt_a"] + r["cnt_c"] + r["edge_activ"],
        "pad_edge": r["pad"] / 2 + r["edge_gatpoly"],
    }
    steps = {}
    for key, value in nm.items():
        if (value / grid).denominator != 1:
            raise ProblemError(f"{cell}: {key} of {float(value):g} nm is off the {grid} nm grid")
        steps[key] = int(value / grid)
    return Lengths(**steps)


def read_problem(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise ProblemError(f"cannot read {path}: {error.strerror or error}") from error
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ProblemError(f"{path} is not JSON: {error}") from error
    if not isinstance(data, dict):
        raise ProblemError(f"{path} does not hold a JSON object")

    cell = field(data, "cell", str, "problem")
    if not cell:
        raise ProblemError("the cell name is empty")
    grid = positive(field(data, "grid", int, "problem"), "grid")
    max_sites = positive(field(data, "max_sites", int, "problem"), "max_sites")
    time_limit = positive(field(data, "cpsat_time", float, "problem"), "cpsat_time")
    lengths = derived_lengths(field(data, "rules", dict, "problem"), grid, cell)

    nets = {}
    for index, entry in enumerate(field(data, "nets", list, "problem")):
        where = f"net {index}"
        name = field(entry, "name", str, where)
        if name in nets:
            raise ProblemError(f"net {name} is listed twice")
        nets[name] = (field(entry, "port", bool, where), field(entry, "gate", bool, where))

    fingers = []
    for index, entry in enumerate(field(data, "fingers", list, "problem")):
        where = f"finger {index}"
        row = field(entry, "type", str, where)
        if row not in ROWS:
            raise ProblemError(f"{where}: type '{row}' is neither nmos nor pmos")
        width = positive(field(entry, "width", int, where), f"{where} width")
        finger = Finger(field(entry, "device", str, where), field(entry, "fold", int, where), row,
                        field(entry, "gate", str, where), field(entry, "source", str, where),
                        field(entry, "drain", str, where), width)
        for net in (finger.gate, finger.source, finger.drain):
            if net not in nets:
                raise ProblemError(f"{where} ({finger.device}) names net {net}, which is not in the net list")
        fingers.append(finger)
    if not fingers:
        raise ProblemError("the problem has no fingers")

    # Uncontacted shared diffusion: no port, drives no gate, exactly two diffusion terminals in the cell
    gates = {finger.gate for finger in fingers}
    terminals = Counter(net for finger in fingers for net in (finger.source, finger.drain))
    for name, (_, gate) in nets.items():
        if gate != (name in gates):
            raise ProblemError(f"net {name} is marked gate={json.dumps(gate)}, against the fingers")
    uncontacted = {name for name, (port, gate) in nets.items() if not port and not gate and terminals[name] == 2}
    return Problem(cell, grid, max_sites, float(time_limit), lengths, fingers, uncontacted)


# MODEL
@dataclass
class Variables:
    sites: object
    column: list
    flip: list
    used: list
    gate_x: list
    pad_x: list


def build_model(problem):
    model = cp_model.CpModel()
    step = problem.lengths
    fingers = problem.fingers
    columns = len(fingers)
    width_max = step.site * problem.max_sites
    gate_nets = sorted({finger.gate for finger in fingers})

    sites = model.new_int_var(1, problem.max_sites, "sites")
    width = step.site * sites

    # FINGERS
    column = [model.new_int_var(0, columns - 1, f"column_{f}") for f in range(columns)]
    flip = [model.new_bool_var(f"flip_{f}") for f in range(columns)]
    x = [model.new_int_var(0, width_max, f"x_{f}") for f in range(columns)]
    holds = [[model.new_bool_var(f"holds_{f}_{k}") for k in range(columns)] for f in range(columns)]
    for f in range(columns):
        model.add_exactly_one(holds[f])
        model.add(column[f] == sum(k * holds[f][k] for k in range(columns)))

    # COLUMNS
    used = [model.new_bool_var(f"used_{k}") for k in range(columns)]
    gate_x = [model.new_int_var(0, width_max, f"gate_x_{k}") for k in range(columns)]
    pad_x = [model.new_int_var(0, width_max, f"pad_x_{k}") for k in range(columns)]
    gate_net = [{net: model.new_bool_var(f"gate_{k}_{net}") for net in gate_nets} for k in range(columns)]
    for k in range(columns):
        for row in ROWS:
            model.add_at_most_one(holds[f][k] for f in range(columns) if fingers[f].row == row)
        model.add_bool_or([holds[f][k] for f in range(columns)]).only_enforce_if(used[k])
        for f in range(columns):
            model.add_implication(holds[f][k], used[k])
            model.add_implication(holds[f][k], gate_net[k][fingers[f].gate])
            model.add(x[f] == gate_x[k]).only_enforce_if(holds[f][k])
        model.add_at_most_one(gate_net[k].values())
        for net in gate_nets:
            model.add_bool_or([holds[f][k] for f in range(columns) if fingers[f].gate == net]) \
                .only_enforce_if(gate_net[k][net])
        if k > 0:
            model.add_implication(used[k], used[k - 1])
        model.add(gate_x[k] == 0).only_enforce_if(~used[k])
        model.add(pad_x[k] == 0).only_enforce_if(~used[k])

    # ADJACENT COLUMNS
    for k in range(columns - 1):
        equal = model.new_bool_var(f"equal_{k}")
        for net in gate_nets:
            model.add_bool_or([~gate_net[k][net], ~gate_net[k + 1][net], equal])
            model.add(gate_net[k][net] == gate_net[k + 1][net]).only_enforce_if(equal)
        gap = gate_x[k + 1] - gate_x[k]
        model.add(gap >= step.same_gate).only_enforce_if([used[k + 1], equal])
        model.add(gap >= step.different_gate).only_enforce_if([used[k + 1], ~equal])

    # NEIGHBOURS IN A ROW
    # Each row is a path through its fingers from a depot node 0, and a finger's successor on the path is
    # its right neighbour, because the columns rise along the path.
    for row in ROWS:
        members = [f for f in range(columns) if fingers[f].row == row]
        if not members:
            continue
        node = {f: index + 1 for index, f in enumerate(members)}
        arcs = []
        for f in members:
            arcs.append((0, node[f], model.new_bool_var(f"first_{f}")))
            arcs.append((node[f], 0, model.new_bool_var(f"last_{f}")))
        for f in members:
            for g in members:
                if f == g:
                    continue
                follows = model.new_bool_var(f"follows_{f}_{g}")
                arcs.append((node[f], node[g], follows))
                model.add(column[g] >= column[f] + 1).only_enforce_if(follows)
                adjacent = model.new_bool_var(f"adjacent_{f}_{g}")
                model.add(column[g] == column[f] + 1).only_enforce_if(adjacent)
                model.add(column[g] != column[f] + 1).only_enforce_if(~adjacent)
                add_neighbour_pitch(model, problem, fingers[f], fingers[g], x[g] - x[f],
                                    follows, adjacent, flip[f], flip[g])
        model.add_circuit(arcs)

    # GATE PADS
    for k in range(columns):
        model.add(pad_x[k] - gate_x[k] <= step.pad_offset).only_enforce_if(used[k])
        model.add(gate_x[k] - pad_x[k] <= step.pad_offset).only_enforce_if(used[k])
        for j in range(columns):
            if j == k:
                continue
            # The used columns are a prefix, so the later of the two stands for both.
            both = used[max(j, k)]
            right = model.new_bool_var(f"pad_{k}_right_of_gate_{j}")
            model.add(pad_x[k] - gate_x[j] >= step.pad_to_line).only_enforce_if([both, right])
            model.add(gate_x[j] - pad_x[k] >= step.pad_to_line).only_enforce_if([both, ~right])
            if j > k:
                right = model.new_bool_var(f"pad_{k}_right_of_pad_{j}")
                model.add(pad_x[k] - pad_x[j] >= step.pad_to_pad).only_enforce_if([both, right])
                model.add(pad_x[j] - pad_x[k] >= step.pad_to_pad).only_enforce_if([both, ~right])

    # CELL EDGES
    for k in range(columns):
        model.add(gate_x[k] >= step.gate_edge).only_enforce_if(used[k])
        model.add(gate_x[k] + step.gate_edge <= width).only_enforce_if(used[k])
        model.add(pad_x[k] >= step.pad_edge).only_enforce_if(used[k])
        model.add(pad_x[k] + step.pad_edge <= width).only_enforce_if(used[k])

    # EQUAL FINGERS
    # Two fingers with the same row and nets can swap places without a change of width, so their order
    # is fixed to shorten the lower-bound proof of folded cells. Breaking the mirror symmetry as well took
    # MUX2_X1 from 0.79 to 2.6 of deterministic time, so it is left out.
    for f in range(columns):
        for g in range(f + 1, columns):
            a, b = fingers[f], fingers[g]
            if (a.row, a.gate, a.source, a.drain) == (b.row, b.gate, b.source, b.drain):
                model.add(column[f] < column[g])

    model.minimize(sites)
    return model, Variables(sites, column, flip, used, gate_x, pad_x)


def add_neighbour_pitch(model, problem, left, right, gap, follows, adjacent, left_flip, right_flip):
    step = problem.lengths
    for left_flipped in (False, True):
        for right_flipped in (False, True):
            facing_left = left.source if left_flipped else left.drain
            facing_right = right.drain if right_flipped else right.source
            when = [follows, left_flip if left_flipped else ~left_flip, right_flip if right_flipped else ~right_flip]
            if facing_left != facing_right:
                model.add(gap >= step.diffusion_break).only_enforce_if(when)
                continue
            if facing_left in problem.uncontacted:
                shared = step.same_gate if left.gate == right.gate else step.different_gate
            else:
                shared = step.contacted
            model.add(gap >= shared).only_enforce_if(when + [adjacent])
            model.add(gap >= step.diffusion_break).only_enforce_if(when + [~adjacent])


# SOLUTION CHECK
# The placement found is checked once more against the rules as written, so that a loose encoding cannot
# report a width that the model does not allow. Positions are in grid steps.
def check_placement(problem, columns, flips, gate_x, pad_x, sites):
    step = problem.lengths
    width = step.site * sites
    count = len(gate_x)
    broken = [f"finger {f} in column {c} past the last column" for f, c in enumerate(columns) if c >= count]
    if broken:
        return broken
    members = {k: [f for f, c in enumerate(columns) if c == k] for k in range(count)}
    gate_of = {}
    for k, held in members.items():
        rows = [problem.fingers[f].row for f in held]
        gates = {problem.fingers[f].gate for f in held}
        if not held or len(rows) != len(set(rows)) or len(gates) != 1:
            broken.append(f"column {k} holds {len(held)} fingers of rows {rows} and gates {sorted(gates)}")
            continue
        gate_of[k] = gates.pop()
    for k in range(count - 1):
        need = step.same_gate if gate_of.get(k) == gate_of.get(k + 1) else step.different_gate
        if gate_x[k + 1] - gate_x[k] < need:
            broken.append(f"columns {k} and {k + 1} closer than {need * problem.grid} nm")
    for row in ROWS:
        order = sorted((columns[f], f) for f, finger in enumerate(problem.fingers) if finger.row == row)
        for (c, f), (d, g) in zip(order, order[1:]):
            left, right = problem.fingers[f], problem.fingers[g]
            facing_left = left.source if flips[f] else left.drain
            facing_right = right.drain if flips[g] else right.source
            if d == c + 1 and facing_left == facing_right:
                if facing_left in problem.uncontacted:
                    need = step.same_gate if left.gate == right.gate else step.different_gate
                else:
                    need = step.contacted
            else:
                need = step.diffusion_break
            if gate_x[d] - gate_x[c] < need:
                broken.append(f"{row} neighbours in columns {c} and {d} closer than {need * problem.grid} nm")
    for k in range(count):
        if abs(pad_x[k] - gate_x[k]) > step.pad_offset:
            broken.append(f"pad {k} too far from its gate")
        if not step.gate_edge <= gate_x[k] <= width - step.gate_edge:
            broken.append(f"gate {k} too close to a cell edge")
        if not step.pad_edge <= pad_x[k] <= width - step.pad_edge:
            broken.append(f"pad {k} too close to a cell edge")
        for j in range(count):
            if j != k and abs(pad_x[k] - gate_x[j]) < step.pad_to_line:
                broken.append(f"pad {k} too close to gate {j}")
            if j > k and abs(pad_x[k] - pad_x[j]) < step.pad_to_pad:
                broken.append(f"pads {k} and {j} too close")
    return broken


def placement_of(solver, variables):
    count = sum(solver.boolean_value(used) for used in variables.used)
    columns = [solver.value(column) for column in variables.column]
    flips = [solver.boolean_value(flip) for flip in variables.flip]
    gate_x = [solver.value(variables.gate_x[k]) for k in range(count)]
    pad_x = [solver.value(variables.pad_x[k]) for k in range(count)]
    return columns, flips, gate_x, pad_x


def describe(problem, columns, flips, gate_x, pad_x):
    lines = []
    for k in range(len(gate_x)):
        names = []
        for f, finger in enumerate(problem.fingers):
            if columns[f] != k:
                continue
            left, right = (finger.drain, finger.source) if flips[f] else (finger.source, finger.drain)
            names.append(f"{finger.device}.{finger.fold} {left}|{finger.gate}|{right}")
        lines.append(f"  column {k}: gate {gate_x[k] * problem.grid} nm, pad {pad_x[k] * problem.grid} nm, "
                     + ", ".join(names))
    return lines


# SOLVING
def solve(problem, time_limit, show):
    start = time.monotonic()
    model, variables = build_model(problem)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = time_limit
    status = solver.solve(model)
    seconds = time.monotonic() - start
    name = solver.status_name(status)
    deterministic = solver.deterministic_time

    if status != cp_model.OPTIMAL:
        best = f", best {int(solver.objective_value)} sites unproven" if status == cp_model.FEASIBLE else ""
        raise ProblemError(f"{problem.cell}: CP-SAT {name} at deterministic time {deterministic:.4f} "
                           f"(limit {time_limit:g}, at most {problem.max_sites} sites){best}")

    sites = solver.value(variables.sites)
    placement = placement_of(solver, variables)
    broken = check_placement(problem, *placement, sites)
    if broken:
        raise ProblemError(f"{problem.cell}: the CP-SAT placement of {sites} sites breaks the model: "
                           + "; ".join(broken))
    print(f"{problem.cell}: minimum {sites} sites ({sites * problem.lengths.site * problem.grid} nm), "
          f"CP-SAT {name}, deterministic time {deterministic:.4f}, {seconds:.3f} s")
    if show:
        print("\n".join(describe(problem, *placement)), file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="Least cell width of a pixgen placement problem by CP-SAT.")
    parser.add_argument("problem", type=Path, help="JSON written by pixgen --dump-problem")
    parser.add_argument("--time", type=float, help="deterministic time limit, in place of the problem's cpsat_time")
    parser.add_argument("--show", action="store_true", help="print the placement found on stderr")
    arguments = parser.parse_args()
    try:
        problem = read_problem(arguments.problem)
        time_limit = problem.time_limit if arguments.time is None else positive(arguments.time, "--time")
        solve(problem, time_limit, arguments.show)
    except ProblemError as error:
        print(f"cpsat_place: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
