import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from char import characterise, liberty_read, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
FAKE_NGSPICE = CASES / "fake_ngspice"
FAKE_EXTRACTED = CASES / "fake_extracted"
SCRIPT = ROOT / "char" / "characterise.py"
LIMITS = ROOT / "signoff" / "pixcount.limits.toml"
SITE = (0.48, 2.94)
FAULT_ROW = 2                                     # slew[2] of the grid
FAULT_LOAD = 3                                    # load[3] of that row


# INDICES
INDEX = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64]


@pytest.mark.parametrize("values, kit", [
    (INDEX, INDEX),
    (INDEX[:2], ()),
    (INDEX + [1.28], INDEX),
    ([1e-9] + INDEX[1:], INDEX[1:]),
    (list(characterise.SLEWS), characterise.KIT_SLEWS),
    (list(characterise.LOADS), characterise.KIT_LOADS),
], ids=["doubling", "two", "eight", "tiny_first", "slews", "loads"])
def test_index_passes(values, kit):
    assert characterise.check_index("slew", values, kit) == tuple(values)


@pytest.mark.parametrize("values, kit", [
    (INDEX[:1], ()),
    (INDEX[:6], INDEX),
    ([0.01, 0.02, 0.04, 0.0801, 0.16, 0.32, 0.64], INDEX),
    ([0.0] + INDEX[1:], ()),
    ([-0.01] + INDEX[1:], ()),
    ([0.01, 0.02, 0.02, 0.08, 0.16, 0.32, 0.64], ()),
    ([0.01, 0.04, 0.02, 0.08, 0.16, 0.32, 0.64], ()),
], ids=["one", "kit_entry_left_out", "kit_entry_moved", "zero_first", "negative_first", "repeated", "decreasing"])
def test_index_fails(values, kit):
    with pytest.raises(characterise.CharError):
        characterise.check_index("slew", values, kit)


# CORNERS
def test_real_corners():
    tt, ss = characterise.load_corners(LIMITS, ["tt", "ss"])
    assert (tt["name"], tt["process"], tt["vdd"], tt["temp"]) == ("tt", "tt", 1.2, 25)
    assert (ss["name"], ss["process"], ss["vdd"], ss["temp"]) == ("ss", "ss", 1.08, 125)
    assert (ss["res"], ss["cap"]) == ("wcs", "wcs")
    assert [corner["name"] for corner in characterise.load_corners(LIMITS, [])] == ["tt", "ss"]


CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nlib = ["lib/pixcount_tt.lib"]\n'


@pytest.mark.parametrize("text, names, message", [
    (None, [], "No such file"),
    (CORNER + "[[corner\n", [], "limits.toml"),
    (CORNER, ["nocorner"], "no corner nocorner"),
    (CORNER.replace("vdd = 1.2\n", ""), [], "no vdd"),
    ('kind = "cells"\n', [], r"no \[\[corner\]\]"),
], ids=["missing", "garbled", "unknown", "no_vdd", "no_corner"])
def test_bad_corners(tmp_path, text, names, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(characterise.CharError, match=message):
        characterise.load_corners(path, names)


# DRIVER WAVEFORM AND DRIVE
def test_waveform_agrees_with_slew():
    low = characterise.WAVEFORM_VOLTAGES.index(characterise.SLEW_LOW)
    high = characterise.WAVEFORM_VOLTAGES.index(characterise.SLEW_HIGH)
    for slew, row in zip(characterise.SLEWS, characterise.waveform_times(), strict=True):
        assert row[high] - row[low] == pytest.approx(slew, rel=1e-12)


def test_drive():
    assert characterise.drive_of("INV_X4") == 4
    assert characterise.drive_of("NAND2_X12") == 12
    for name in ("INV", "INV_X", "INV_X4B"):
        with pytest.raises(characterise.CharError):
            characterise.drive_of(name)


# CELL SOURCE
def test_cell_source_without_kind(tmp_path):
    folder = tmp_path / "INV_X1"
    folder.mkdir()
    (folder / "INV_X1.cell.toml").write_text('[pins]\nA = "input"\nY = "output"\nVDD = "power"\nVSS = "ground"\n'
                                             '\n[function]\nY = "!A"\n')
    with pytest.raises(characterise.CharError, match="INV_X1"):
        characterise.Cell("INV_X1", tmp_path, FAKE_EXTRACTED, SITE)


# FAKE KIT
@pytest.fixture
def fake_kit(tmp_path):
    return make_fake_kit(tmp_path)


def make_fake_kit(parent):
    folder = parent / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / "models").mkdir(parents=True)
    (folder / "models" / "cornerMOSlv.lib").write_text("")
    (folder / "osdi").mkdir()
    for name in spice.OSDI:
        (folder / "osdi" / name).write_text("")
    return parent / "kit"


# WORKER POOL
# Both jobs start before either fails, and the first job must be reported whichever fails first
@pytest.mark.parametrize("slow", [0, 1])
def test_pool_reports_first_job(tmp_path, fake_kit, monkeypatch, slow):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit))
    pool = characterise.Pool(2, tmp_path / "work")
    started = threading.Barrier(2, timeout=10)

    def action(worker, job):
        started.wait()
        if job["number"] == slow:
            time.sleep(0.2)
        raise characterise.CharError(f"fault {job['number']}")

    jobs = [{"number": number, "what": f"job {number}"} for number in range(2)]
    with pytest.raises(characterise.CharError, match="^job 0: fault 0$"):
        pool.run(jobs, action)


# PROGRESS
def test_progress_line():
    assert characterise.progress_line(7, 58, "NAND2_X1", "ss") == "characterise: 7 of 58 runs done, last NAND2_X1 at ss"


@pytest.mark.parametrize("total, shown", [
    (1, [1]),
    (characterise.PROGRESS_LINES, list(range(1, characterise.PROGRESS_LINES + 1))),
    (characterise.PROGRESS_LINES + 1,
     list(range(2, characterise.PROGRESS_LINES + 1, 2)) + [characterise.PROGRESS_LINES + 1]),
], ids=["one", "at_limit", "past_limit"])
def test_progress_due(total, shown):
    assert [done for done in range(1, total + 1) if characterise.progress_due(done, total)] == shown


def test_pool_reports_progress_in_order(tmp_path, fake_kit, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit))
    seen = []
    jobs = [{"number": number, "what": f"job {number}"} for number in range(5)]
    results = characterise.Pool(2, tmp_path / "work").run(jobs, lambda worker, job: job["number"],
                                                          lambda done, total, job: seen.append((done, total)))
    assert results == list(range(5))
    assert seen == [(done, 5) for done in range(1, 6)]


# FAKE NGSPICE RUNS
def run(tmp_path, *options, **environment):
    return subprocess.run([sys.executable, str(SCRIPT), "--cells", "INV_X1", "--corners", "tt",
                           "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work"), "--jobs", "2",
                           *map(str, options)],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, **environment), timeout=300)


def run_fake(tmp_path, kit, fault, *options):
    if not os.access(FAKE_NGSPICE / "ngspice", os.X_OK):
        pytest.fail(f"{FAKE_NGSPICE / 'ngspice'} is not executable")
    return run(tmp_path, "--extracted", FAKE_EXTRACTED, *options,
               PATH=f"{FAKE_NGSPICE}{os.pathsep}{os.environ['PATH']}", PDK_ROOT=str(kit),
               FAKE_NGSPICE_FAULT=fault, FAKE_NGSPICE_SLEW=str(characterise.SLEWS[FAULT_ROW]),
               FAKE_NGSPICE_LOAD=str(FAULT_LOAD))


def libraries(tmp_path):
    return sorted((tmp_path / "out").glob("*"))


def assert_failed(result, tmp_path, *needles):
    assert result.returncode != 0
    assert "Traceback" not in result.stderr, result.stderr
    for needle in needles:
        assert needle in result.stderr, result.stderr
    assert libraries(tmp_path) == []


def test_fake_without_fault(tmp_path, fake_kit):
    result = run_fake(tmp_path, fake_kit, "")
    assert result.returncode == 0, result.stderr
    assert libraries(tmp_path) == [tmp_path / "out" / "pixcount_tt.lib"]


@pytest.mark.parametrize("fault, names_load, reason", [
    ("exit", True, "exit code 3"),
    ("error", False, "Error: fake fault"),
    ("garbage", True, "not a number"),
    ("no80", True, "no falling crossing of 0.96 V"),
])
def test_fake_fault(tmp_path, fake_kit, fault, names_load, reason):
    result = run_fake(tmp_path, fake_kit, fault)
    needles = ["INV_X1 at tt", f"slew[{FAULT_ROW}]", reason] + ([f"load[{FAULT_LOAD}]"] if names_load else [])
    assert_failed(result, tmp_path, *needles)


def test_missing_netlist(tmp_path, fake_kit):
    empty = tmp_path / "extracted"
    empty.mkdir()
    result = run_fake(tmp_path, fake_kit, "", "--extracted", empty)
    assert_failed(result, tmp_path, "INV_X1", str(empty / "INV_X1.spice"))


def test_function_names_no_output(tmp_path, fake_kit):
    result = run_fake(tmp_path, fake_kit, "", "--cells-dir", CASES / "no_function")
    assert_failed(result, tmp_path, "INV_X1", "[function]")


def test_ngspice_not_found(tmp_path, fake_kit):
    nowhere = tmp_path / "bin"
    nowhere.mkdir()
    result = run(tmp_path, "--extracted", FAKE_EXTRACTED, PATH=str(nowhere), PDK_ROOT=str(fake_kit))
    assert_failed(result, tmp_path, "INV_X1 at tt", "ngspice")


# REAL NGSPICE RUN
def test_real_inverter(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    netlist = ROOT / "build" / "extracted" / "INV_X1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing, run make cells and signoff extract signoff/pixcount.toml")

    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    library = liberty_read.read(tmp_path / "out" / "pixcount_tt.lib")
    timing = liberty_read.cell(library, "INV_X1").find("pin", "Y").find("timing")
    slews, loads, rows = liberty_read.table(timing.find("cell_rise"))
    assert (slews, loads) == (list(characterise.SLEWS), list(characterise.LOADS))
    assert [len(row) for row in rows] == [len(loads)] * len(slews)
    for row in rows:
        assert all(later > earlier for earlier, later in zip(row, row[1:])), row

    match = re.search(r"(\d+) ngspice runs, (\d+\.\d+) s per run", result.stdout)
    assert match, result.stdout
    assert int(match.group(1)) == len(characterise.SLEWS) + 1
    assert float(match.group(2)) > 0


# SIDE STATES
def nand2(cells_dir=ROOT / "cells"):
    return characterise.Cell("NAND2_X1", cells_dir, FAKE_EXTRACTED, SITE)


def test_nand2_runs_every_side_state():
    cell = nand2()
    assert cell.arcs() == [("A", {"B": 0}, {}), ("A", {"B": 1}, {"Y": False}),
                           ("B", {"A": 0}, {}), ("B", {"A": 1}, {"Y": False})]
    assert cell.steady_levels("A", {"B": 0}, {}) == {"Y": 1}
    assert cell.steady_levels("A", {"B": 1}, {"Y": False}) == {}


def test_input_read_by_no_function():
    with pytest.raises(characterise.CharError, match="input B switches no output in any state"):
        nand2(CASES / "unread_input").arcs()


# INPUT POWER IN STATES THAT SWITCH NO OUTPUT
def own_entries(when, rise, fall, heavy=0):
    """A full grid for one state, with the given rise and fall at load[heavy] and less at every other load."""
    return [(when, i, j, {"rise": rise[i] - (j != heavy) * 0.01, "fall": fall[i] - (j != heavy) * 0.01})
            for i in range(len(characterise.SLEWS)) for j in range(len(characterise.LOADS))]


LOW = [0.1] * len(characterise.SLEWS)
HIGH = [0.2] * len(characterise.SLEWS)
CROSSED = [(0.3, 0.1)[i % 2] for i in range(len(characterise.SLEWS))]
UNCROSSED = [(0.1, 0.3)[i % 2] for i in range(len(characterise.SLEWS))]


@pytest.mark.parametrize("heavy", [0, len(characterise.LOADS) - 1])
def test_input_power_takes_greatest_load(heavy):
    rows = characterise.input_power(own_entries("!B", LOW, HIGH, heavy), "test")
    assert rows == [{"when": "!B", "rise": LOW, "fall": HIGH}, {"when": "", "rise": LOW, "fall": HIGH}]


@pytest.mark.parametrize("order", [1, -1], ids=["first_greater_fall", "second_greater_fall"])
def test_input_power_takes_greatest_state(order):
    states = [("!B&C", CROSSED, HIGH), ("B&!C", UNCROSSED, LOW)][::order]
    entries = [entry for when, rise, fall in states for entry in own_entries(when, rise, fall)]
    rows = characterise.input_power(entries, "test")
    assert [row["when"] for row in rows] == [when for when, _, _ in states] + [""]
    assert rows[-1]["rise"] == [0.3] * len(characterise.SLEWS)
    assert rows[-1]["fall"] == HIGH


def test_input_power_of_no_state():
    assert characterise.input_power([], "test") == []


@pytest.mark.parametrize("edit, message", [
    (lambda entries: entries[:-1], rf"when !B: no value at slew\[{len(characterise.SLEWS) - 1}\] "
                                   rf"load\[{len(characterise.LOADS) - 1}\]"),
    (lambda entries: entries + entries[:1], r"when !B: two values at slew\[0\] load\[0\]"),
    (lambda entries: [("", *entry[1:]) for entry in entries], "no when"),
], ids=["missing", "twice", "no_when"])
def test_input_power_refused(edit, message):
    with pytest.raises(characterise.CharError, match=message):
        characterise.input_power(edit(own_entries("!B", LOW, HIGH)), "NAND2_X1 at tt, power of input A")


# FAKE NAND2 RUNS
# The fake holds Y at VDD while the side input is low, and then takes its OWN_CHARGE from VDD on each input edge
FAKE_VDD = 1.2
OWN_ENERGY = {"rise": -0.3e-15 * FAKE_VDD * 1e12, "fall": 0.5e-15 * FAKE_VDD * 1e12}   # pJ
# The fake's current steps at the ramp's corners, which the trapezoidal integral spreads over a time step
OWN_TOLERANCE = 0.05


def test_fake_nand2(tmp_path, fake_kit):
    result = run_fake(tmp_path, fake_kit, "", "--cells", "NAND2_X1")
    assert result.returncode == 0, result.stderr
    assert f"{1 + 2 * 2 * len(characterise.SLEWS)} ngspice runs" in result.stdout
    cell = liberty_read.cell(liberty_read.read(tmp_path / "out" / "pixcount_tt.lib"), "NAND2_X1")

    whens = [group.attributes["when"] for group in cell.find_all("leakage_power")]
    assert whens == ["!A&!B", "!A&B", "A&!B", "A&B"]

    timings = cell.find("pin", "Y").find_all("timing")
    assert [(group.attributes["related_pin"], group.attributes["timing_sense"], "when" in group.attributes)
            for group in timings] == [("A", "negative_unate", False), ("B", "negative_unate", False)]

    for pin, side in (("A", "!B"), ("B", "!A")):
        groups = cell.find("pin", pin).find_all("internal_power")
        assert [group.attributes.get("when") for group in groups] == [side, None]
        for group in groups:
            assert "related_pin" not in group.attributes
            for edge in ("rise", "fall"):
                slews, loads, rows = liberty_read.table(group.find(f"{edge}_power"))
                assert (slews, loads) == (list(characterise.SLEWS), [])
                assert rows[0] == pytest.approx([OWN_ENERGY[edge]] * len(slews), rel=OWN_TOLERANCE)


@pytest.mark.parametrize("fault, reason", [("glitch", "moves"), ("garbage", "not a number")])
def test_fake_nand2_fault_in_quiet_state(tmp_path, fake_kit, fault, reason):
    result = run_fake(tmp_path, fake_kit, fault, "--cells", "NAND2_X1")
    assert_failed(result, tmp_path, "NAND2_X1 at tt, input A with !B", f"slew[{FAULT_ROW}]", f"load[{FAULT_LOAD}]",
                  reason)


def test_fake_inverter_has_no_input_power(tmp_path, fake_kit):
    assert run_fake(tmp_path, fake_kit, "").returncode == 0
    cell = liberty_read.cell(liberty_read.read(tmp_path / "out" / "pixcount_tt.lib"), "INV_X1")
    assert cell.find("pin", "A").find_all("internal_power") == []


# CELL RESULTS AND MERGE
def merge(tmp_path, results, *cells):
    return subprocess.run([sys.executable, str(SCRIPT), "--merge", str(results), "--cells", *cells, "--corners", "tt",
                           "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True, timeout=60)


# Both cells are run once for the module, and every test takes its own copy of their results
@pytest.fixture(scope="module")
def made_results(tmp_path_factory):
    top = tmp_path_factory.mktemp("merge")
    kit = make_fake_kit(top)
    for cell in ("INV_X1", "NAND2_X1"):
        result = run_fake(top / cell, kit, "", "--cells", cell, "--results", top / "results")
        assert result.returncode == 0, result.stderr
        assert not (top / cell / "out").exists()
    whole = run_fake(top / "whole", kit, "", "--cells", "INV_X1", "NAND2_X1")
    assert whole.returncode == 0, whole.stderr
    return top


@pytest.fixture
def cell_results(tmp_path, made_results):
    return shutil.copytree(made_results / "results", tmp_path / "results")


def test_merge_equals_one_run(tmp_path, made_results, cell_results):
    merged = merge(tmp_path, cell_results, "INV_X1", "NAND2_X1")
    assert merged.returncode == 0, merged.stderr
    assert (tmp_path / "out" / "pixcount_tt.lib").read_bytes() == \
        (made_results / "whole" / "out" / "pixcount_tt.lib").read_bytes()


def test_progress_of_fake_run(tmp_path, fake_kit):
    result = run_fake(tmp_path, fake_kit, "")
    total = 1 + len(characterise.SLEWS)
    lines = [line for line in result.stdout.splitlines() if " runs done, " in line]
    assert [line.split(",")[0] for line in lines] == [f"characterise: {done} of {total} runs done"
                                                       for done in range(1, total + 1)]
    assert all(line.endswith("last INV_X1 at tt") for line in lines)


def edit_results(path, edit):
    found = json.loads(path.read_text())
    edit(found)
    path.write_text(json.dumps(found))


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "no results"),
    (lambda path: path.write_text(path.read_text()[:-20]), "is not JSON"),
    (lambda path: edit_results(path, lambda found: found["corners"].clear()), "no results at tt"),
    (lambda path: edit_results(path, lambda found: found["corners"][0]["corner"].update(vdd=1.3)),
     "another tt corner"),
    (lambda path: edit_results(path, lambda found: found.update(cell="INV_X1")), "holds the results of INV_X1"),
    (lambda path: edit_results(path, lambda found: found["corners"][0]["entry"].pop("pins")), "garbled"),
    (lambda path: edit_results(path, lambda found: found["corners"][0].pop("entry")), "garbled"),
], ids=["missing", "truncated", "no_corner", "other_corner", "other_cell", "no_pins", "no_entry"])
def test_merge_refuses(tmp_path, cell_results, damage, message):
    damage(cell_results / "NAND2_X1.json")
    result = merge(tmp_path, cell_results, "INV_X1", "NAND2_X1")
    assert_failed(result, tmp_path, "NAND2_X1", message)
