import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from char import interpolation, liberty_read, measure, spice
from char.characterise import load_corners
from test_characterise import make_fake_kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "interpolation"
SMALL = CASES / "small.lib"
FAKE_NGSPICE = CASES / "fake_ngspice"
SCRIPT = ROOT / "char" / "interpolation.py"
LIMITS = ROOT / "signoff" / "pixcount.limits.toml"
LIBERTY = ROOT / "lib" / "pixcount_tt.lib"
KIT_GRID = CASES / "pixcount_tt_7x7.lib"           # our tt Liberty of commit 9a0fe08, on the kit's 7 x 7 indices
NETLIST = ROOT / "build" / "extracted" / "INV_X1.spice"
INVERTER = {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}
XOR2 = {"A": "input", "B": "input", "Y": "output", "VDD": "power", "VSS": "ground"}
ENTRY_SLEW = 0.0966                               # an entry of the real slew index
OFF_GRID_LOAD = 0.003                             # off the real load index


# TABLE LOOKUP
SLEWS = [0.0, 1.0, 3.0]
LOADS = [0.0, 2.0, 4.0]
ROWS = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [7.0, 8.0, 20.0]]


@pytest.mark.parametrize("x, y, value", [
    (2.0, 1.0, 5.75),
    (1.5, 3.5, 10.25),                            # unequal weights, so swapped axes give another value
    (1.0, 3.0, 7.0),
    (2.0, 2.0, 6.5),
    (0.0, 0.0, 1.0),
    (3.0, 4.0, 20.0),
    (0.0, 4.0, 4.0),
    (3.0, 0.0, 7.0),
])
def test_bilinear(x, y, value):
    assert interpolation.bilinear(SLEWS, LOADS, ROWS, x, y) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("x, y", [(-0.001, 1.0), (3.001, 1.0), (1.0, -0.001), (1.0, 4.001)])
def test_bilinear_outside_index(x, y):
    with pytest.raises(interpolation.CheckError, match="outside the index"):
        interpolation.bilinear(SLEWS, LOADS, ROWS, x, y)


@pytest.mark.parametrize("value, position", [(0.0, 0), (1.0, 1), (2.9, 1), (3.0, 1)])
def test_bracket(value, position):
    assert interpolation.bracket(SLEWS, value, "slew") == position


def test_bracket_single_entry():
    with pytest.raises(interpolation.CheckError, match="no interval"):
        interpolation.bracket([0.1], 0.1, "slew")


# ALLOWANCE
@pytest.mark.parametrize("simulated, table, holds", [
    (0.010, 0.0119, True),
    (0.010, 0.0121, False),
    (0.010, 0.0081, True),
    (0.010, 0.0079, False),
    (0.100, 0.1049, True),
    (0.100, 0.1051, False),
    (0.100, 0.0953, True),
    (0.100, 0.0951, False),                       # 5% of the larger figure would let this pass
    (0.0953, 0.100, True),
    (0.0951, 0.100, False),
])
def test_judge(simulated, table, holds):
    error, share = interpolation.judge(simulated, table)
    assert error == pytest.approx(table - simulated)
    assert (share <= 1) == holds


# CHECK POINTS
def test_check_points():
    points = interpolation.check_points([0.01, 0.02, 0.04], [0.002, 0.005, 0.01])
    entry = [0.003, 0.0035, 0.006, 0.0075]
    between = [0.002, 0.003, 0.0035, 0.005, 0.006, 0.0075, 0.01]
    assert [slew for slew, _ in points] == pytest.approx([0.01, 0.015, 0.02, 0.03, 0.04])
    for (_, loads), expected in zip(points, [entry, between, entry, between, entry]):
        assert loads == pytest.approx(expected)


@pytest.mark.parametrize("loads, present", [
    ((0.004, 0.01), [0.006]),
    ((0.0031, 0.01), [0.006]),
    ((0.001, 0.0059), [0.003]),
    ((0.001, 0.006), [0.003, 0.006]),
])
def test_fixed_loads_inside_index(loads, present):
    found = {load for _, row in interpolation.check_points([0.01, 0.02], loads) for load in row}
    assert [load for load in interpolation.FIXED_LOADS_PF if load in found] == present


# SIDE STATES
KEY = ("tt", "XOR2 A to Y")


def result(when, rise, fall, load=0.003):
    return (KEY, when, 0.1, load, {"cell_rise": rise, "cell_fall": fall})


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_takes_greater(order):
    worst = interpolation.slowest([result("B", 0.05, 0.02), result("!B", 0.04, 0.03)][::order])
    assert worst[(KEY, 0.1, 0.003, "cell_rise")] == ("B", 0.05)
    assert worst[(KEY, 0.1, 0.003, "cell_fall")] == ("!B", 0.03)


@pytest.mark.parametrize("order, first", [(1, "B"), (-1, "!B")])
def test_slowest_tie_keeps_first(order, first):
    worst = interpolation.slowest([result("B", 0.05, 0.02), result("!B", 0.05, 0.02)][::order])
    assert worst[(KEY, 0.1, 0.003, "cell_rise")] == (first, 0.05)


def test_slowest_keeps_loads_apart():
    worst = interpolation.slowest([result("B", 0.05, 0.02), result("!B", 0.04, 0.03, load=0.006)])
    assert worst[(KEY, 0.1, 0.006, "cell_rise")] == ("!B", 0.04)


# VERDICT
@pytest.mark.parametrize("misses, listed, status, words", [
    (3, True, 0, "listed in signoff/pending"),
    (3, False, 1, "has no row"),
    (0, True, 1, "must be dropped"),
    (0, False, 0, "every point holds"),
])
def test_verdict(misses, listed, status, words):
    found, line = interpolation.verdict(misses, listed, "own:interpolation")
    assert found == status
    assert words in line


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# SIGNOFF ITEMS\n\n   # indented comment\nown:interpolation   tables miss\n"
                    "plan:cell:X1  not drawn yet\n   \n")
    assert interpolation.pending_rows(path) == {"own:interpolation", "plan:cell:X1"}


def test_pending_rows_missing(tmp_path):
    with pytest.raises(interpolation.CheckError, match="pending"):
        interpolation.pending_rows(tmp_path / "pending")


# LIBERTY EDITS
def span(text, head):
    begin = text.index(head)
    depth = 0
    for position in range(text.index("{", begin), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return begin, position + 1
    raise AssertionError(f"{head} is not closed")


def once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def in_cell(cell, edit):
    def apply(text):
        begin, end = span(text, f"cell ({cell})")
        return text[:begin] + edit(text[begin:end]) + text[end:]
    return apply


def drop(head):
    def apply(text):
        begin, end = span(text, head)
        return text[:begin] + text[end:]
    return apply


def twice(head):
    def apply(text):
        begin, end = span(text, head)
        return text[:end] + "\n" + text[begin:end] + text[end:]
    return apply


def replace(old, new):
    return lambda text: once(text, old, new)


def small(edit=None):
    text = SMALL.read_text()
    return liberty_read.parse(edit(text) if edit else text, "small.lib")


# LIBERTY SIDE
def test_thresholds():
    levels = interpolation.thresholds(small())
    assert (levels["input_rise"], levels["lower_fall"], levels["upper_rise"], levels["derate"]) == (0.5, 0.2, 0.8, 1.0)


@pytest.mark.parametrize("edit, message", [
    (replace("  input_threshold_pct_rise : 50;\n", ""), "no input_threshold_pct_rise"),
    (replace("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : eighty"), "not a number"),
    (replace("slew_derate_from_library : 1", "slew_derate_from_library : one"), "not a number"),
], ids=["missing", "garbled", "garbled_derate"])
def test_thresholds_refused(edit, message):
    with pytest.raises(liberty_read.LibertyError, match=message):
        interpolation.thresholds(small(edit))


@pytest.mark.parametrize("derate", ["0", "-0.5", "1.01"])
def test_thresholds_refuse_derate(derate):
    with pytest.raises(liberty_read.LibertyError, match="slew_derate_from_library"):
        interpolation.thresholds(small(replace("slew_derate_from_library : 1", f"slew_derate_from_library : {derate}")))


def test_driver_waveform():
    slews, voltages, times = interpolation.driver_waveform(small())
    assert (slews, voltages) == ([0.02, 0.1, 0.5], [0.0, 0.5, 1.0])
    assert interpolation.waveform_at((slews, voltages, times), 0.06) == pytest.approx([0, 0.05, 0.1])


@pytest.mark.parametrize("edit, message", [
    (drop("normalized_driver_waveform"), "no normalized_driver_waveform"),
    (twice("normalized_driver_waveform"), "2 normalized_driver_waveform"),
    (replace('index_2 ("0, 0.5, 1")', 'index_2 ("0, 0.5, 0.99")'), "from 0 to 1"),
    (replace('index_2 ("0, 0.5, 1")', 'index_2 ("0.01, 0.5, 1")'), "from 0 to 1"),
    (replace('"0, 0.0833, 0.1667"', '"0, 0.0833, ramp"'), "garbled number"),
    (replace('index_2 ("0, 0.5, 1")', 'index_2 ("0, 1, 1")'), "do not increase"),
    (replace('"0, 0.0833, 0.1667"', '"0, 0.1667, 0.0833"'), "run backwards"),
], ids=["none", "two", "short_of_1", "above_0", "garbled", "voltages_repeat", "times_backwards"])
def test_driver_waveform_refused(edit, message):
    with pytest.raises(liberty_read.LibertyError, match=message):
        interpolation.driver_waveform(small(edit))


def test_inverter_arc():
    [arc] = interpolation.arcs_of(small(), "INV_X1", INVERTER)
    assert (arc["related"], arc["output"], arc["sides"]) == ("A", "Y", [({}, False)])
    assert (arc["slews"], arc["loads"]) == ([0.02, 0.1, 0.5], [0.001, 0.01, 0.05])
    assert sorted(arc["tables"]) == sorted(interpolation.TABLES)


@pytest.mark.parametrize("cell, edit, message", [
    ("INV_X1", replace("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                       "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;"),
     "must run over input_net_transition and total_output_net_capacitance"),
    ("INV_X1", in_cell("INV_X1", drop("rise_transition")), "no rise_transition tables"),
    ("INV_X1", in_cell("INV_X1", replace("fall_transition (delay_3x3) {",
                                         'fall_transition (delay_3x3) {\n index_2 ("0.001, 0.02, 0.05");')),
     "fall_transition has other indices than cell_rise"),
    ("INV_X1", in_cell("INV_X1", replace("cell_fall (delay_3x3) {",
                                         'cell_fall (delay_3x3) {\n index_1 ("0.02, 0.2, 0.5");')),
     "cell_fall has other indices than cell_rise"),
    ("INV_X1", in_cell("INV_X1", replace('related_pin : "A"', 'related_pin : "Y"')),
     "related pin is not an input of the cell source"),
    ("INV_X1", in_cell("INV_X1", replace("timing_type : combinational", "timing_type : rising_edge")),
     "timing_type rising_edge is not checked"),
    ("INV_X1", in_cell("INV_X1", replace('function : "!A";', "")), "no function"),
    ("XOR2", in_cell("XOR2", replace('function : "A^B"', 'function : "A&B"')),
     "no state of the other inputs sensitises the arc"),
], ids=["swapped_variables", "no_rise_transition", "other_load_index", "other_slew_index", "related_output",
        "rising_edge", "no_function", "not_sensitised"])
def test_arcs_refused(cell, edit, message):
    pins = INVERTER if cell == "INV_X1" else XOR2
    with pytest.raises(liberty_read.LibertyError, match=message):
        interpolation.arcs_of(small(edit), cell, pins)


def test_when_restricts_side_states():
    arcs = interpolation.arcs_of(small(), "XOR2", XOR2)
    assert [arc["sides"] for arc in arcs] == [[({"B": 0}, True)], [({"B": 1}, False)]]
    arcs = interpolation.arcs_of(small(replace('when : "!B";', "")), "XOR2", XOR2)
    assert arcs[0]["sides"] == [({"B": 0}, True), ({"B": 1}, False)]


@pytest.mark.parametrize("when", ["A&!B", "!(B"], ids=["names_related_pin", "garbled"])
def test_when_refused(when):
    with pytest.raises(liberty_read.LibertyError, match=r"XOR2 A to Y when .*: "):
        interpolation.arcs_of(small(replace('when : "!B";', f'when : "{when}";')), "XOR2", XOR2)


@pytest.mark.parametrize("text, message", [(None, "no \\[pins\\]"), ("[pins\nA = ", "no \\[pins\\]"),
                                           ("[cell]\nname = 'INV_X1'\n", "no \\[pins\\]"),
                                           ("pins = 3\n", "not a table")],
                         ids=["missing", "garbled", "no_pins", "not_table"])
def test_cell_pins_refused(tmp_path, text, message):
    path = tmp_path / "INV_X1.cell.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(interpolation.CheckError, match=message):
        interpolation.cell_pins(path)


# PRINTED FIGURES
def printed(**changes):
    values = {"p0_rise_delay": 2e-11, "p0_rise_slew": 4e-11, "p0_rise_end": 1.2,
              "p0_fall_delay": 1.5e-11, "p0_fall_slew": 3e-11, "p0_fall_end": 0.0}
    values.update(changes)
    return values


def test_read_point():
    assert interpolation.read_point(printed(), 0, 1.2, 1.0) == pytest.approx(
        {"cell_rise": 0.02, "rise_transition": 0.04, "cell_fall": 0.015, "fall_transition": 0.03})


@pytest.mark.parametrize("changes, holds", [
    ({"p0_rise_end": 1.1881}, True),
    ({"p0_rise_end": 1.1879}, False),
    ({"p0_rise_end": 1.2121}, False),
    ({"p0_fall_end": 0.0119}, True),
    ({"p0_fall_end": 0.0121}, False),
    ({"p0_fall_end": -0.0121}, False),
])
def test_read_point_settling(changes, holds):
    if holds:
        interpolation.read_point(printed(**changes), 0, 1.2, 1.0)
    else:
        with pytest.raises(measure.MeasureError, match="not within 1%"):
            interpolation.read_point(printed(**changes), 0, 1.2, 1.0)


@pytest.mark.parametrize("changes", [{"p0_rise_slew": -1e-12}, {"p0_fall_slew": -1e-12}, {"p0_fall_slew": 0.0}])
def test_read_point_slews_out_of_order(changes):
    with pytest.raises(measure.MeasureError, match="out of order"):
        interpolation.read_point(printed(**changes), 0, 1.2, 1.0)


# Liberty gives table transitions that, times slew_derate_from_library, equal the measured time between
# the slew thresholds, so a derate of 0.5 must double the measured time
def test_read_point_derate():
    figures = interpolation.read_point(printed(), 0, 1.2, 0.5)
    assert (figures["rise_transition"], figures["fall_transition"]) == pytest.approx((0.08, 0.06))
    assert (figures["cell_rise"], figures["cell_fall"]) == pytest.approx((0.02, 0.015))


@pytest.mark.parametrize("name", ["p0_fall_delay", "p0_rise_end"])
def test_read_point_refuses_nan(name):
    with pytest.raises((measure.MeasureError, interpolation.CheckError)):
        interpolation.read_point(printed(**{name: math.nan}), 0, 1.2, 1.0)


# COMMAND LINE
def run(tmp_path, *options, **environment):
    return subprocess.run([sys.executable, str(SCRIPT), "--corners", "tt", "--work", str(tmp_path / "work"),
                           "--report", str(tmp_path / "report.md"), "--jobs", "2", *map(str, options)],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, **environment))


def run_fake(tmp_path, *options, cell="INV_X1", pending="", **environment):
    if not os.access(FAKE_NGSPICE / "ngspice", os.X_OK):
        pytest.fail(f"{FAKE_NGSPICE / 'ngspice'} is not executable")
    (tmp_path / "lib").mkdir()
    shutil.copy(SMALL, tmp_path / "lib" / "pixcount_tt.lib")
    (tmp_path / "pending").write_text(pending)
    return run(tmp_path, "--cells", cell, "--lib-dir", tmp_path / "lib", "--cells-dir", CASES / "cells",
               "--extracted", CASES / "extracted", "--pending", tmp_path / "pending", *options,
               PATH=f"{FAKE_NGSPICE}{os.pathsep}{os.environ['PATH']}", PDK_ROOT=str(make_fake_kit(tmp_path)),
               **environment)


def assert_failed(result, tmp_path, *messages):
    assert result.returncode == 1, result.stdout + result.stderr
    assert "Traceback" not in result.stderr, result.stderr
    for message in ("interpolation: error:",) + messages:
        assert message in result.stderr, result.stderr
    assert not (tmp_path / "report.md").exists()


def points_per_table(slews, loads):
    return sum(len(row) for _, row in interpolation.check_points(slews, loads))


@pytest.mark.parametrize("delay, pending, status, line", [
    ("30e-12", "", 0, "every point holds"),
    ("30e-12", "own:interpolation  tables miss\n", 1, "must be dropped"),
    ("40e-12", "", 1, "has no row own:interpolation"),
    ("40e-12", "own:interpolation  tables miss\n", 0, "listed in signoff/pending"),
])
def test_fake_run(tmp_path, delay, pending, status, line):
    result = run_fake(tmp_path, pending=pending, FAKE_NGSPICE_DELAY=delay)
    assert result.returncode == status, result.stdout + result.stderr
    assert line in result.stdout
    rows = json.loads((tmp_path / "report.json").read_text())
    assert len(rows) == 4 * points_per_table([0.02, 0.1, 0.5], [0.001, 0.01, 0.05])
    assert {row["ngspice"] for row in rows if row["table"].startswith("cell_")} == {float(delay) * 1e9}


@pytest.mark.parametrize("option, value, message", [
    ("--lib-dir", "empty", "cannot read the Liberty file"),
    ("--extracted", "empty", "no extracted netlist"),
    ("--cells-dir", "empty", "no [pins]"),
    ("--jobs", "0", "--jobs must be at least 1"),
], ids=["no_liberty", "no_netlist", "no_cell_source", "no_jobs"])
def test_command_refused(tmp_path, option, value, message):
    (tmp_path / "empty").mkdir()
    result = run_fake(tmp_path, option, tmp_path / "empty" if value == "empty" else value)
    assert_failed(result, tmp_path, message)


@pytest.mark.parametrize("fault, message", [
    ("twice", "p0_fall_delay printed twice"),
    ("none", "ngspice printed no p0_fall_delay"),
    ("garbled", "p0_fall_delay is not a number"),
])
def test_fake_fault(tmp_path, fault, message):
    assert_failed(run_fake(tmp_path, FAKE_NGSPICE_FAULT=fault), tmp_path, "INV_X1 A to Y at tt", message)


def test_fake_nan(tmp_path):
    result = run_fake(tmp_path, FAKE_NGSPICE_FAULT="nan")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "interpolation: error:" in result.stderr


# The fake gives 60 ps while B is low and 30 ps while it is high, as the two tables of A do
def test_fake_state_dependent_arcs(tmp_path):
    result = run_fake(tmp_path, cell="XOR2")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = json.loads((tmp_path / "report.json").read_text())
    assert len(rows) == 2 * 4 * points_per_table([0.02, 0.1, 0.5], [0.001, 0.01, 0.05])


# REAL RUNS
def need(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def need_kit():
    need("ngspice")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run make")


def real_arc(path=LIBERTY):
    library = liberty_read.read(path)
    [arc] = interpolation.arcs_of(library, "INV_X1", INVERTER)
    return library, arc


def test_real_inverter_on_the_kit_grid(tmp_path):
    need_kit()
    (tmp_path / "lib").mkdir()
    shutil.copy(KIT_GRID, tmp_path / "lib" / LIBERTY.name)
    (tmp_path / "pending").write_text("")
    result = run(tmp_path, "--cells", "INV_X1", "--lib-dir", tmp_path / "lib", "--pending", tmp_path / "pending")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "points miss, and signoff/pending has no row" in result.stdout

    _, arc = real_arc(tmp_path / "lib" / LIBERTY.name)
    rows = json.loads((tmp_path / "report.json").read_text())
    assert len(rows) == 4 * points_per_table(arc["slews"], arc["loads"])
    [row] = [row for row in rows if row["table"] == "cell_fall" and math.isclose(row["slew"], ENTRY_SLEW)
             and math.isclose(row["load"], OFF_GRID_LOAD)]
    assert row["share"] > 1
    assert row["ngspice"] == pytest.approx(0.0495, abs=0.0005)
    assert re.search(r"^\| tt \| INV_X1 A to Y \| cell_fall \| \d+ \| [1-9]\d* \|",
                     (tmp_path / "report.md").read_text(), re.MULTILINE)


# The characteriser simulated the grid separately, so a grid point run through the check's own deck must
# give the Liberty entry back
def test_grid_point_agrees_with_liberty(tmp_path):
    need_kit()
    library, arc = real_arc()
    tables = arc["tables"]
    i = arc["slews"].index(ENTRY_SLEW)

    def apart(first, second, j):
        return abs(tables[first][i][j] / tables[second][i][j] - 1) > 0.04

    loads = [j for j in range(len(arc["loads"]))
             if apart("cell_rise", "cell_fall", j) and apart("rise_transition", "fall_transition", j)]
    assert loads, "no grid load where rise and fall differ by more than 4%"
    j = loads[0]

    waveform = interpolation.driver_waveform(library)
    [(side, positive)] = arc["sides"]
    job = {"corner": load_corners(LIMITS, ["tt"])[0], "arc": arc, "side": side, "positive": positive,
           "slew": ENTRY_SLEW, "points": [interpolation.timeline(arc, waveform, ENTRY_SLEW, arc["loads"][j])],
           "waveform": waveform, "netlist": NETLIST, "ports": spice.subckt_ports(NETLIST, "INV_X1"),
           "pins": INVERTER}
    [figures] = interpolation.run_job(spice.Worker(tmp_path / "work"), job, interpolation.thresholds(library))
    for kind in interpolation.TABLES:
        assert figures[kind] == pytest.approx(tables[kind][i][j], rel=0.02), kind


# The lumped_cap calculator looks the tables up at the input slew and the port load, and report_dcalc
# prints that lookup as its table value
def test_bilinear_agrees_with_opensta(tmp_path):
    need("sta")
    slew, load = 0.0576, 0.003
    script = tmp_path / "lookup.tcl"
    script.write_text(f"read_liberty {LIBERTY}\nread_verilog {CASES / 'inverter.v'}\nlink_design inverter\n"
                      f"set_delay_calculator lumped_cap\nset_input_transition {slew} [get_ports a]\n"
                      f"set_load {load} [get_ports y]\nreport_dcalc -from u1/A -to u1/Y -digits 6\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0 and "Error" not in result.stdout + result.stderr, result.stdout + result.stderr

    _, arc = real_arc()
    parts = re.split(r"^A [v^] -> Y ([v^])$", result.stdout, flags=re.MULTILINE)
    edges = dict(zip(parts[1::2], parts[2::2]))
    assert sorted(edges) == ["^", "v"], result.stdout
    for edge, (delay, transition) in {"^": ("cell_rise", "rise_transition"),
                                      "v": ("cell_fall", "fall_transition")}.items():
        text = edges[edge]
        assert text.count(f"input_net_transition = {slew:.6f}") == 2, text
        assert text.count(f"total_output_net_capacitance = {load:.6f}") == 2, text
        found = [float(value) for value in re.findall(r"^Table value = (\S+)$", text, re.MULTILINE)]
        expected = [interpolation.bilinear(arc["slews"], arc["loads"], arc["tables"][kind], slew, load)
                    for kind in (delay, transition)]
        assert found == pytest.approx(expected, abs=1e-4)
