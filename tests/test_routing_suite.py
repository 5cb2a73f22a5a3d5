import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from kitdrc import python_exe

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "routing_suite"
sys.path.insert(0, str(ROOT / "scripts"))

import routing_suite as suite  # noqa: E402

ROUTED = ["NOR2_X1", "XOR2_X1"]


def item(name, status="pass", text="no violation"):
    return {"name": name, "status": status, "text": text}


def signoff_report(tmp_path, verdict="PARTIAL", drc=None, lvs=None, abutment=None):
    cells = ROUTED + ["TAP"]
    checks = {"drc": {"items": drc if drc is not None else [item(cell) for cell in cells]},
              "lvs": {"items": lvs if lvs is not None else [item(cell) for cell in cells] +
                      [item(f"{cell}/port_order", text="as the LEF's pins") for cell in cells]},
              "abutment": {"items": abutment if abutment is not None else [item("rows_2.94um")]}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": verdict, "checks": checks}))
    return path


# SIGNOFF VERDICTS
def test_clean_report_passes_every_case(tmp_path):
    verdicts, misses, rows = suite.signoff_verdicts(signoff_report(tmp_path), ROUTED, "TAP")
    for cell in ROUTED + ["TAP"]:
        assert verdicts[cell] == {"drc": "pass", "lvs": "pass", "abutment": "pass"}
        assert misses[cell] == []


def test_failing_item_is_a_miss_of_its_case(tmp_path):
    lvs = [item("NOR2_X1"), item("NOR2_X1/port_order"),
           item("XOR2_X1", "fail", "7 nets in the layout, 6 in the schematic"), item("XOR2_X1/port_order"),
           item("TAP"), item("TAP/port_order")]
    verdicts, misses, rows = suite.signoff_verdicts(signoff_report(tmp_path, "FAIL", lvs=lvs), ROUTED, "TAP")
    assert verdicts["XOR2_X1"]["lvs"] == "fail"
    assert misses["XOR2_X1"] == ["lvs XOR2_X1 fails: 7 nets in the layout, 6 in the schematic"]
    assert verdicts["NOR2_X1"]["lvs"] == "pass" and misses["NOR2_X1"] == []


def test_open_item_is_a_miss(tmp_path):
    drc = [item("NOR2_X1", "open", "M1.b: 1 marker"), item("XOR2_X1"), item("TAP")]
    verdicts, misses, rows = suite.signoff_verdicts(signoff_report(tmp_path, "OPEN", drc=drc), ROUTED, "TAP")
    assert verdicts["NOR2_X1"]["drc"] == "fail"
    assert misses["NOR2_X1"] == ["drc NOR2_X1 fails: M1.b: 1 marker"]


# A row fault names its first place only, so the cells it names fail and the others are not cleared.
def test_abutment_fault_fails_the_named_cells_and_leaves_the_rest_uncleared(tmp_path):
    text = "KLayout: 2 of 'Min. pSD width = 0.31', first in XOR2_X1 (0, 2.94) with TAP (0, 2.94)"
    path = signoff_report(tmp_path, "FAIL", abutment=[item("rows_2.94um/pSD.a", "fail", text)])
    verdicts, misses, rows = suite.signoff_verdicts(path, ROUTED, "TAP")
    assert verdicts["XOR2_X1"]["abutment"] == "fail"
    assert verdicts["TAP"]["abutment"] == "fail"
    assert verdicts["NOR2_X1"]["abutment"] == "row fail"
    assert misses["XOR2_X1"] == [f"abutment rows_2.94um/pSD.a fails: {text}"]
    assert misses["NOR2_X1"] == ["abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)"]
    assert rows == [f"abutment rows_2.94um/pSD.a fails: {text}"]


def test_row_fault_naming_no_cell_leaves_every_cell_uncleared(tmp_path):
    faults = [item("rows_2.94um/M1.d", "fail", "58 of 'Min. Metal1 area'"), item("rows_2.94um/M2.d", "fail", "1")]
    verdicts, misses, rows = suite.signoff_verdicts(signoff_report(tmp_path, "FAIL", abutment=faults), ROUTED, "TAP")
    for cell in ROUTED + ["TAP"]:
        assert verdicts[cell]["abutment"] == "row fail"
        assert misses[cell] == ["abutment not cleared, because rows that hold it fail "
                                "(rows_2.94um/M1.d, rows_2.94um/M2.d)"]
    assert len(rows) == 2


# OR2_X1 lies inside the names NOR2_X1 and XOR2_X1, which must not count as naming it.
def test_cell_named_inside_another_name_is_not_mentioned():
    assert not suite.mentions("first in NOR2_X1 (0, 2.94) with XOR2_X1", "OR2_X1")
    assert suite.mentions("first in OR2_X1 (0, 2.94)", "OR2_X1")


def test_missing_report_fails(tmp_path):
    with pytest.raises(suite.SuiteError, match="cannot be read"):
        suite.signoff_verdicts(tmp_path / "report.json", ROUTED, "TAP")


def test_error_verdict_fails(tmp_path):
    with pytest.raises(suite.SuiteError, match="verdict ERROR"):
        suite.signoff_verdicts(signoff_report(tmp_path, "ERROR"), ROUTED, "TAP")


@pytest.mark.parametrize("text", ['{"verdict": "PARTIAL", "checks": {"drc": ', "[]", '{"verdict": "PARTIAL"}',
                                  '{"verdict": "MAYBE", "checks": {}}'])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(suite.SuiteError):
        suite.signoff_verdicts(path, ROUTED, "TAP")


@pytest.mark.parametrize("broken", [{"name": "NOR2_X1", "status": "pass"}, {"name": 3, "status": "pass", "text": ""},
                                    "NOR2_X1 pass", item("NOR2_X1", "skipped")])
def test_garbled_item_fails(tmp_path, broken):
    drc = [broken, item("XOR2_X1"), item("TAP")]
    with pytest.raises(suite.SuiteError):
        suite.signoff_verdicts(signoff_report(tmp_path, drc=drc), ROUTED, "TAP")


def test_item_in_error_fails(tmp_path):
    drc = [item("NOR2_X1", "error", "KLayout crashed"), item("XOR2_X1"), item("TAP")]
    with pytest.raises(suite.SuiteError, match="could not judge NOR2_X1"):
        suite.signoff_verdicts(signoff_report(tmp_path, drc=drc), ROUTED, "TAP")


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_routed_case_absent_from_the_report_fails(tmp_path, check):
    items = [item("NOR2_X1"), item("TAP")]
    path = signoff_report(tmp_path, **{check: items})
    with pytest.raises(suite.SuiteError, match=f"{check} does not judge XOR2_X1"):
        suite.signoff_verdicts(path, ROUTED, "TAP")


@pytest.mark.parametrize("check", ["drc", "lvs", "abutment"])
def test_check_without_items_fails(tmp_path, check):
    with pytest.raises(suite.SuiteError, match=f"no items of {check}"):
        suite.signoff_verdicts(signoff_report(tmp_path, **{check: []}), ROUTED, "TAP")


def test_verdict_that_disagrees_with_its_items_fails(tmp_path):
    drc = [item("NOR2_X1", "fail", "M1.b"), item("XOR2_X1"), item("TAP")]
    with pytest.raises(suite.SuiteError, match="verdict PARTIAL with 1 failing"):
        suite.signoff_verdicts(signoff_report(tmp_path, "PARTIAL", drc=drc), ROUTED, "TAP")
    with pytest.raises(suite.SuiteError, match="verdict FAIL with 0 failing"):
        suite.signoff_verdicts(signoff_report(tmp_path, "FAIL"), ROUTED, "TAP")


def test_open_item_under_a_passing_verdict_fails(tmp_path):
    drc = [item("NOR2_X1", "open", "M1.b: 1 marker"), item("XOR2_X1"), item("TAP")]
    with pytest.raises(suite.SuiteError, match="verdict PARTIAL with 0 failing and 1 open"):
        suite.signoff_verdicts(signoff_report(tmp_path, "PARTIAL", drc=drc), ROUTED, "TAP")


# KIT WIDTHS
def test_kit_widths_in_sites():
    widths = suite.read_kit_widths(CASES / "kit.lef")
    assert widths == {"sg13g2_inv_1": 2, "sg13g2_nand2_1": 3}
    assert suite.kit_sites(widths, "sg13g2_nand2_1") == 3


def test_cell_absent_from_the_kit_fails():
    widths = suite.read_kit_widths(CASES / "kit.lef")
    with pytest.raises(suite.SuiteError, match="sg13g2_nor2_1 is not in the kit LEF"):
        suite.kit_sites(widths, "sg13g2_nor2_1")


@pytest.mark.parametrize("name, message", [("kit_offsite.lef", "not a whole number"), ("kit_nosize.lef", "no SIZE"),
                                           ("absent.lef", "cannot be read"), ("pixgen", "holds no MACRO")])
def test_unreadable_kit_lef_fails(name, message):
    with pytest.raises(suite.SuiteError, match=message):
        suite.read_kit_widths(CASES / name)


def test_every_case_names_a_kit_cell_of_the_kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    widths = suite.read_kit_widths(Path(os.environ["PDK_ROOT"]) / suite.KIT_LEF)
    cases = suite.read_cases(suite.CASES)
    assert len(cases) >= 16
    assert {case.name: suite.kit_sites(widths, suite.NEAREST[case.name]) for case in cases}["MUX2_X1"] == 10


# WORST PIN
@pytest.mark.parametrize("pins, worst", [([("A", 2), ("Y", 4)], "A 2"), ([("Y", 4), ("A", 2)], "A 2"),
                                         ([("A", 3), ("B", 3)], "A 3"), ([("B", 3), ("A", 3)], "B 3")])
def test_worst_pin_has_the_fewest_access_points(pins, worst):
    picked = suite.worst_pin([{"name": name, "access": access} for name, access in pins])
    assert f"{picked['name']} {picked['access']}" == worst


def test_no_signal_pin_fails():
    with pytest.raises(suite.SuiteError):
        suite.worst_pin([])


# PIXGEN FIGURES
def test_pixgen_report_lacking_a_figure_fails(tmp_path):
    path = tmp_path / "layout.json"
    path.write_text(json.dumps({"sites": 5, "minimum_sites": 5, "seconds": 0.1}))
    with pytest.raises(suite.SuiteError, match="metal2_shapes"):
        suite.read_pixgen_report(path, suite.LAYOUT_FIGURES)


@pytest.mark.parametrize("value", [4.0, "5", True, -1, None])
def test_pixgen_figure_must_be_whole(tmp_path, value):
    path = tmp_path / "minimum.json"
    path.write_text(json.dumps({"devices": 4, "fingers": 4, "minimum_sites": value, "rlimit": 10, "seconds": 0.1}))
    with pytest.raises(suite.SuiteError, match="minimum_sites"):
        suite.read_pixgen_report(path, suite.MINIMUM_FIGURES)


# TABLE
def test_table_row_of_a_routed_and_a_refused_case():
    rows = [{"cell": "BUF_X2", "kit": "sg13g2_buf_2", "kit_sites": 5, "devices": 4, "fingers": 6, "least": 5,
             "rlimit": 104458, "seconds": 3.04, "routed": True, "sites": 6, "worst": {"name": "A", "access": 2},
             "access": 7, "metal2": 0, "verdicts": {"drc": "pass", "lvs": "fail", "abutment": "row fail"},
             "misses": []},
            {"cell": "MUX2_X1", "kit": "sg13g2_mux2_1", "kit_sites": 10, "devices": 12, "fingers": 12, "least": 9,
             "rlimit": 50618379, "seconds": 31.2, "misses": ["does not route"]}]
    lines = suite.table(rows).splitlines()
    assert lines[0].split(" | ")[1:3] == ["devices", "least sites (z3)"]
    assert lines[2] == ("| BUF_X2 | 4 (6 fingers) | 5 | 6 | sg13g2_buf_2 | 5 | A 2 | 7 | 0 | 104,458 | 3.0 | pass "
                        "| fail | row fail |")
    assert lines[3] == ("| MUX2_X1 | 12 | 9 | - | sg13g2_mux2_1 | 10 | - | - | - | 50,618,379 | 31.2 | not run "
                        "| not run | not run |")


# WHOLE RUN WITH A FAKE PIXGEN AND A FAKE SIGNOFF
@pytest.fixture
def run_folder(monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", python_exe())
    (ROOT / "build").mkdir(exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="routing_suite_selftest_", dir=ROOT / "build"))
    yield folder
    shutil.rmtree(folder)
    shutil.rmtree(ROOT / "build" / "signoff" / "routing_suite_selftest", ignore_errors=True)


def run_suite(folder, monkeypatch, capsys, pixgen="", signoff="pass"):
    monkeypatch.setenv("SUITE_PIXGEN", pixgen)
    monkeypatch.setenv("SUITE_SIGNOFF", signoff)
    code = suite.main(["--pixgen", str(CASES / "pixgen"), "--signoff", str(CASES / "signoff"), "--jobs", "2",
                       "--run", str(folder), "--config", str(CASES / "routing_suite_selftest.toml"),
                       "--kit-lef", str(Path(os.environ.get("PDK_ROOT", "/nokit")) / suite.KIT_LEF)])
    output = capsys.readouterr()
    return code, output.out, output.err


def row(stdout, cell):
    return next(line.split(" | ") for line in stdout.splitlines() if line.startswith(f"| {cell} |"))


def test_whole_run_scores_every_case(run_folder, monkeypatch, capsys):
    code, out, err = run_suite(run_folder, monkeypatch, capsys, pixgen="MUX2_X1=refuse BUF_X2=wide",
                               signoff="fail NOR2_X1")
    assert code == 0, err
    assert len([line for line in out.splitlines() if line.startswith("| ") and "_X" in line]) == 18
    assert row(out, "MUX2_X1")[3:4] == ["-"] and row(out, "MUX2_X1")[-3:] == ["not run", "not run", "not run |"]
    assert "- MUX2_X1: does not route: MUX2_X1: net Y cannot be joined on the track grid" in out
    assert "- BUF_X2: drawn in 6 sites, its least width is 5" in out
    assert "- NOR2_X1: drc NOR2_X1 fails: M1.b: 1 marker" in out
    assert row(out, "NOR2_X1")[-3:] == ["fail", "fail", "pass |"]
    listed = (run_folder / "signoff_cells.toml").read_text()
    assert '"TAP"' in listed and '"NOR2_X1"' in listed and '"MUX2_X1"' not in listed
    assert (run_folder / "routing_suite.md").read_text().count("| NOR2_X1 |") == 1


# RUN RECORD
def test_whole_run_leaves_a_record_of_each_case(run_folder, monkeypatch, capsys):
    code, out, err = run_suite(run_folder, monkeypatch, capsys, pixgen="MUX2_X1=refuse")
    assert code == 0, err
    pixgen = CASES / "pixgen"
    found = suite.routed_run(run_folder, suite.CASES / "NOR2_X1", pixgen)
    assert found["gds"] == run_folder / "gds" / "NOR2_X1.gds"
    assert (found["minimum"]["minimum_sites"], found["layout"]["sites"], found["output"]) == (5, 5, "")
    record = json.loads((run_folder / "NOR2_X1" / suite.RECORD).read_text())
    assert set(record["sources"]) == {"pixgen", "template", "NOR2_X1/NOR2_X1.cdl", "NOR2_X1/NOR2_X1.cell.toml"}
    assert record["lef"] == suite.digest(run_folder / "lef" / "NOR2_X1.lef")
    with pytest.raises(suite.SuiteError, match="layout run of MUX2_X1 failed: MUX2_X1: net Y cannot be joined"):
        suite.routed_run(run_folder, suite.CASES / "MUX2_X1", pixgen)
    assert json.loads((run_folder / "MUX2_X1" / suite.RECORD).read_text())["gds"] is None


# A case folder is stale once a file is changed, added or removed, and so it is once the template changes.
@pytest.mark.parametrize("change", ["edit", "add", "remove", "template"])
def test_changed_source_makes_a_run_stale(tmp_path, change):
    case, run = tmp_path / "NOR2_X1", tmp_path / "run"
    shutil.copytree(suite.CASES / "NOR2_X1", case)
    template = tmp_path / "template.toml"
    shutil.copy(suite.TEMPLATE, template)
    (run / "NOR2_X1").mkdir(parents=True)
    suite.write_record(run / "NOR2_X1", suite.source_digests(CASES / "pixgen", case, template))
    changed = {"edit": "NOR2_X1/NOR2_X1.cdl", "add": "NOR2_X1/NOTES.txt", "remove": "NOR2_X1/NOR2_X1.cell.toml",
               "template": "template"}[change]
    if change == "edit":
        (case / "NOR2_X1.cdl").write_text((case / "NOR2_X1.cdl").read_text() + "* one line more\n")
    elif change == "add":
        (case / "NOTES.txt").write_text("routed at 3 sites\n")
    elif change == "remove":
        (case / "NOR2_X1.cell.toml").unlink()
    else:
        template.write_text(template.read_text() + "\n")
    with pytest.raises(suite.SuiteError, match=f"read another {changed} than the present one, so it is stale"):
        suite.routed_run(run, case, CASES / "pixgen", template)


@pytest.mark.parametrize("text", [None, "", "[]", '{"sources": {}}', '{"sources": {"pixgen": "ab"}, "gds": 3}'])
def test_missing_or_garbled_record_fails(tmp_path, text):
    (tmp_path / "NOR2_X1").mkdir()
    if text is not None:
        (tmp_path / "NOR2_X1" / suite.RECORD).write_text(text)
    message = "is missing" if text is None else "cannot be read" if not text else "is garbled"
    with pytest.raises(suite.SuiteError, match=message):
        suite.routed_run(tmp_path, suite.CASES / "NOR2_X1", CASES / "pixgen")


def test_unproven_least_width_is_a_miss(run_folder, monkeypatch, capsys):
    code, out, err = run_suite(run_folder, monkeypatch, capsys, pixgen="NOR3_X1=unproven")
    assert code == 0, err
    assert "- NOR3_X1: least width not found: NOR3_X1: z3 rlimit exhausted" in out


@pytest.mark.parametrize("action, message", [("crash", "exited with -11"), ("silent", "cannot be read"),
                                             ("garbled", "cannot be read"), ("lie", "exited with 0 but its report")])
def test_pixgen_that_cannot_be_judged_fails_the_step(run_folder, monkeypatch, capsys, action, message):
    code, out, err = run_suite(run_folder, monkeypatch, capsys, pixgen=f"AND2_X1={action}")
    assert code == 1
    assert message in err
    assert row(out, "AND2_X1")[-1] == "not run |"


@pytest.mark.parametrize("action, message", [("none", "signoff wrote no"), ("error", "signoff exited with 2"),
                                             ("garbled", "cannot be read"), ("drop XOR2_X1", "does not judge XOR2_X1")])
def test_signoff_that_cannot_be_read_fails_the_step(run_folder, monkeypatch, capsys, action, message):
    code, out, err = run_suite(run_folder, monkeypatch, capsys, signoff=action)
    assert code == 1
    assert message in err


def test_tap_that_does_not_draw_fails_the_step(run_folder, monkeypatch, capsys):
    code, out, err = run_suite(run_folder, monkeypatch, capsys, pixgen="TAP=refuse")
    assert code == 1
    assert "TAP: TAP: net Y cannot be joined" in err


def test_case_without_a_kit_cell_fails(tmp_path, monkeypatch, capsys):
    case = tmp_path / "cases" / "NOKIT_X1"
    case.mkdir(parents=True)
    (case / "NOKIT_X1.cdl").write_text("")
    (case / "NOKIT_X1.cell.toml").write_text("")
    code = suite.main(["--pixgen", str(CASES / "pixgen"), "--cases", str(tmp_path / "cases"),
                       "--kit-lef", str(CASES / "kit.lef"), "--run", str(tmp_path / "run")])
    assert code == 1
    assert "NOKIT_X1 names no nearest kit cell" in capsys.readouterr().err


# PIXGEN --report
# One tiny case through the real pixgen, whose Metal2 count must equal the GDS's own.
PIXGEN = Path(os.environ.get("PIXGEN", ROOT / "build" / "cmake" / "pixgen"))


def run_pixgen(cell, *extra):
    if not PIXGEN.is_file():
        pytest.fail(f"{PIXGEN} is missing, run make pixgen first")
    return subprocess.run([str(PIXGEN), "--template", str(suite.TEMPLATE), "--cell", str(cell), *map(str, extra)],
                          capture_output=True, text=True)


def test_pixgen_report_of_a_routed_cell(tmp_path):
    import klayout.db as db

    result = run_pixgen(ROOT / "cells" / "INV_X1", "--report", tmp_path / "inv.json", "--gds", tmp_path / "inv.gds")
    assert result.returncode == 0, result.stderr
    figures = suite.read_pixgen_report(tmp_path / "inv.json", suite.LAYOUT_FIGURES + ("devices", "fingers"))
    assert (figures["cell"], figures["devices"], figures["fingers"]) == ("INV_X1", 2, 2)
    assert figures["sites"] == figures["minimum_sites"] == 3
    printed = dict(re.findall(r"pin (\S+): (\d+) access points", result.stdout))
    assert {pin["name"]: str(pin["access"]) for pin in suite.read_pins(figures, "inv.json")} == printed
    layout = db.Layout()
    layout.read(str(tmp_path / "inv.gds"))
    metal2 = layout.layer(10, 0)
    assert figures["metal2_shapes"] == sum(cell.shapes(metal2).size() for cell in layout.each_cell())


def test_pixgen_report_of_a_refused_cell(tmp_path):
    result = run_pixgen(ROOT / "tests" / "cases" / "placement" / "GARBLED_X1", "--report", tmp_path / "bad.json")
    assert result.returncode == 1
    figures = suite.read_pixgen_report(tmp_path / "bad.json", suite.LAYOUT_FIGURES)
    assert "is not a number" in figures["error"]


def test_pixgen_report_of_the_least_width(tmp_path):
    result = run_pixgen(ROOT / "cells" / "NAND2_X1", "--minimum", "--report", tmp_path / "nand.json")
    assert result.returncode == 0, result.stderr
    figures = suite.read_pixgen_report(tmp_path / "nand.json", suite.MINIMUM_FIGURES)
    assert figures["minimum_sites"] == 4
    assert f"minimum 4 sites, z3 rlimit {figures['rlimit']}," in result.stdout


def test_pixgen_refuses_a_report_beside_a_problem_file(tmp_path):
    result = run_pixgen(ROOT / "cells" / "INV_X1", "--dump-problem", tmp_path / "p.json",
                        "--report", tmp_path / "r.json")
    assert result.returncode == 2
    assert not (tmp_path / "r.json").exists()
