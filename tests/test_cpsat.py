import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kitdrc import python_exe

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "solver" / "cpsat_place.py"
CASES = ROOT / "tests" / "cases" / "cpsat"
RESULT = re.compile(r"(?P<name>\S+): minimum (?P<sites>\d+) sites \((?P<nm>\d+) nm\), CP-SAT OPTIMAL, "
                    r"deterministic time (?P<dtime>\d+\.\d+), (?P<seconds>\d+\.\d+) s")

sys.path.insert(0, str(ROOT / "solver"))
import cpsat_place  # noqa: E402


def solve(path, *options):
    return subprocess.run([python_exe(), str(SCRIPT), str(path), *options], capture_output=True, text=True)


def problem(name):
    return json.loads((CASES / f"{name}.json").read_text())


def write(tmp_path, data, name="problem.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def assert_fails(result, message):
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
    assert "Traceback" not in result.stderr


def nmos_cell(devices, ports=("Y", "VSS")):
    data = problem("INV_X1")
    data["cell"] = "TEST_X1"
    fingers = [{"device": f"MN{k}", "fold": 0, "type": "nmos", "gate": gate, "source": source, "drain": drain,
                "width": 500} for k, (drain, gate, source) in enumerate(devices)]
    gates = {finger["gate"] for finger in fingers}
    names = dict.fromkeys(net for finger in fingers for net in (finger["gate"], finger["source"], finger["drain"]))
    data["nets"] = [{"name": net, "port": net in ports or net in gates, "gate": net in gates} for net in names]
    data["fingers"] = fingers
    return data


# LEAST WIDTHS
@pytest.mark.parametrize("name, sites", [("INV_X1", 3), ("NAND2_X1", 4), ("MUX2_X1", 9), ("STACK8", 9)])
def test_least_width(name, sites):
    result = solve(CASES / f"{name}.json")
    assert result.returncode == 0, result.stderr
    match = RESULT.fullmatch(result.stdout.strip())
    assert match, result.stdout
    assert (match["name"], int(match["sites"]), int(match["nm"])) == (name, sites, sites * 480)


def test_show_prints_the_placement():
    result = solve(CASES / "INV_X1.json", "--show")
    assert result.returncode == 0, result.stderr
    assert result.stderr.splitlines() == ["  column 0: gate 510 nm, pad 295 nm, MN0.0 VSS|A|Y, MP0.0 VDD|A|Y"]


def test_same_answer_twice():
    first, second = (solve(CASES / "NAND2_X1.json") for _ in range(2))
    assert first.returncode == second.returncode == 0
    assert first.stdout.rsplit(",", 1)[0] == second.stdout.rsplit(",", 1)[0]


# MODEL RULES
# Three NMOS in series on one gate net: the pads need 790 across the two gaps, and contacted inner
# nodes need 510 each.
@pytest.mark.parametrize("ports, sites", [(("Y", "VSS"), 4), (("Y", "VSS", "n1", "n2"), 5)])
def test_series_nodes(tmp_path, ports, sites):
    data = nmos_cell([("Y", "G", "n1"), ("n1", "G", "n2"), ("n2", "G", "VSS")], ports)
    result = solve(write(tmp_path, data))
    assert result.returncode == 0, result.stderr
    assert f"minimum {sites} sites" in result.stdout


@pytest.mark.parametrize("devices, sites", [([("Y", "A", "VSS"), ("Y", "B", "VSS")], 4),
                                            ([("Y", "A", "VSS"), ("Z", "B", "W")], 5)])
def test_share_against_break(tmp_path, devices, sites):
    result = solve(write(tmp_path, nmos_cell(devices)))
    assert result.returncode == 0, result.stderr
    assert f"minimum {sites} sites" in result.stdout


# LIMITS
@pytest.mark.parametrize("max_sites, status", [(2, "INFEASIBLE"), (3, None)])
def test_site_bound(tmp_path, max_sites, status):
    data = problem("INV_X1")
    data["max_sites"] = max_sites
    result = solve(write(tmp_path, data))
    if status:
        assert_fails(result, f"INV_X1: CP-SAT {status} at deterministic time")
    else:
        assert result.returncode == 0, result.stderr
        assert "minimum 3 sites" in result.stdout


# NAND2_X1 needs 0.0016 of deterministic time.
@pytest.mark.parametrize("limit, status", [("0.001", "FEASIBLE"), ("0.002", None)])
def test_deterministic_limit(limit, status):
    result = solve(CASES / "NAND2_X1.json", "--time", limit)
    if status:
        assert_fails(result, f"NAND2_X1: CP-SAT {status} at deterministic time")
    else:
        assert result.returncode == 0, result.stderr


def test_limit_from_the_problem_file(tmp_path):
    data = problem("NAND2_X1")
    data["cpsat_time"] = 0.001
    assert_fails(solve(write(tmp_path, data)), "NAND2_X1: CP-SAT FEASIBLE")


# Stopped short, CP-SAT already holds the true least width of MUX2_X1, which must not count.
def test_feasible_at_the_minimum_fails():
    result = solve(CASES / "MUX2_X1.json", "--time", "0.5")
    assert_fails(result, "MUX2_X1: CP-SAT FEASIBLE at deterministic time")
    assert "best 9 sites unproven" in result.stderr


def test_tiny_limit_is_unknown():
    assert_fails(solve(CASES / "MUX2_X1.json", "--time", "0.001"), "MUX2_X1: CP-SAT UNKNOWN")


@pytest.mark.parametrize("limit", ["0", "-1", "nan", "inf"])
def test_bad_limit_option_fails(limit):
    assert_fails(solve(CASES / "INV_X1.json", "--time", limit), "--time must be positive")


def test_infinite_limit_in_the_file_fails(tmp_path):
    text = (CASES / "INV_X1.json").read_text().replace('"cpsat_time": 30.0', '"cpsat_time": Infinity')
    assert_fails(solve(write(tmp_path, text)), "cpsat_time must be positive")


# BAD PROBLEM FILES
def test_missing_problem_fails(tmp_path):
    assert_fails(solve(tmp_path / "none.json"), "cannot read")


def test_truncated_problem_fails():
    assert_fails(solve(CASES / "truncated.json"), "is not JSON")


def set_key(data, path, value):
    *parents, key = path
    for part in parents:
        data = data[part]
    if value is KeyError:
        del data[key]
    else:
        data[key] = value


@pytest.mark.parametrize("path, value, message", [
    (("rules",), KeyError, "problem has no 'rules'"),
    (("rules", "gat_b"), "0.18", "'gat_b' has the wrong type"),
    (("rules", "gate_length"), 133, "off the 5 nm grid"),
    (("rules", "cnt_c"), -70, "rule cnt_c of -70 nm is out of range"),
    (("rules", "pad"), 0, "rule pad of 0 nm is out of range"),
    (("max_sites",), True, "'max_sites' must be a number"),
    (("cpsat_time",), 0, "cpsat_time must be positive"),
    (("fingers",), [], "no fingers"),
    (("fingers", 0, "gate"), "Q", "names net Q, which is not in the net list"),
    (("fingers", 0, "type"), "nfet", "neither nmos nor pmos"),
    (("nets", 0, "gate"), False, "net A is marked gate=false"),
    (("nets", 1), {"name": "A", "port": True, "gate": True}, "net A is listed twice"),
])
def test_bad_field_fails(tmp_path, path, value, message):
    data = problem("NAND2_X1")
    set_key(data, path, value)
    assert_fails(solve(write(tmp_path, data)), message)


# Every derived length must be a whole number of grid steps. A pad offset of 220 nm is one, 216 nm is not,
# and 215 nm is not on a 10 nm grid.
@pytest.mark.parametrize("grid, offset, message", [
    (5, 220, None),
    (5, 216, "pad_offset of 216 nm is off the 5 nm grid"),
    (10, 215, "pad_offset of 215 nm is off the 10 nm grid"),
])
def test_length_off_the_grid_names_the_cell(tmp_path, grid, offset, message):
    data = problem("INV_X1")
    data["grid"] = grid
    data["rules"]["pad_offset_max"] = offset
    result = solve(write(tmp_path, data))
    if message:
        assert_fails(result, f"INV_X1: {message}")
    else:
        assert result.returncode == 0, result.stderr
        assert "INV_X1: minimum 3 sites" in result.stdout


def test_not_an_object_fails(tmp_path):
    assert_fails(solve(write(tmp_path, "[1, 2]")), "does not hold a JSON object")


# PLACEMENT CHECK
def solved(name):
    from ortools.sat.python import cp_model

    parsed = cpsat_place.read_problem(CASES / f"{name}.json")
    model, variables = cpsat_place.build_model(parsed)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    assert solver.solve(model) == cp_model.OPTIMAL
    return parsed, [*cpsat_place.placement_of(solver, variables), solver.value(variables.sites)]


def test_check_accepts_the_solution():
    parsed, placement = solved("NAND2_X1")
    assert cpsat_place.check_placement(parsed, *placement) == []


# Positions are in 5 nm grid steps, so a pad keeps 79 from another gate line and at most 43 from its own.
@pytest.mark.parametrize("rule, message", [
    ("pitch", "closer than"),
    ("pad to line", "pad 0 too close to gate 1"),
    ("pad offset", "pad 0 too far from its gate"),
    ("edge", "too close to a cell edge"),
    ("column", "past the last column"),
])
def test_check_finds_a_broken_rule(rule, message):
    parsed, (columns, flips, gate_x, pad_x, sites) = solved("NAND2_X1")
    if rule == "pitch":
        gate_x[1] = gate_x[0] + 1
    elif rule == "pad to line":
        pad_x[0] = gate_x[1] - 78
    elif rule == "pad offset":
        pad_x[0] = gate_x[0] + 44
    elif rule == "edge":
        sites -= 1
    else:
        columns[0] = len(gate_x)
    broken = cpsat_place.check_placement(parsed, columns, flips, gate_x, pad_x, sites)
    assert any(message in text for text in broken), broken


# SOLVER MISSING
def test_missing_ortools_fails(tmp_path):
    (tmp_path / "ortools").mkdir()
    (tmp_path / "ortools" / "__init__.py").write_text("raise ImportError('no OR-Tools here')\n")
    result = subprocess.run([python_exe(), str(SCRIPT), str(CASES / "INV_X1.json")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(tmp_path)})
    assert_fails(result, "OR-Tools cannot be imported")
