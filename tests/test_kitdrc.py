import pytest

from kitdrc import (DrcError, call_runner, call_side_by_side, check_parts, counts, read_markers, row_calls,
                    runner_script, write_report)

RULES = ("LU.a", "LU.b")
PARTS = ("latchup", "sg13g2_maximal")


# REPORT READING
def test_edge_pair_marker(tmp_path):
    item = ("M1.b", "edge-pair: (1.5,0.2;1.5,0.9)|(1.6,0.9;1.6,0.2)")
    markers = read_markers(write_report(tmp_path / "pair.lyrdb", [*RULES, "M1.b"], [item]), RULES)
    assert markers["M1.b"] == [(1.5, 1.6, 0.2, 0.9)]


def test_missing_report_fails(tmp_path):
    with pytest.raises(DrcError, match="no DRC report"):
        read_markers(tmp_path / "none.lyrdb", RULES)


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "garbled.lyrdb"
    report.write_text("<report-database><items><item>")
    with pytest.raises(DrcError, match="cannot parse"):
        read_markers(report, RULES)


def test_report_without_latchup_rule_fails(tmp_path):
    report = write_report(tmp_path / "no_lu_a.lyrdb", ["LU.b"], [])
    with pytest.raises(DrcError, match="LU.a"):
        read_markers(report, RULES)


def test_marker_without_coordinates_fails(tmp_path):
    report = write_report(tmp_path / "blank.lyrdb", RULES, [("LU.a", "text: 'x'")])
    with pytest.raises(DrcError, match="without coordinates"):
        read_markers(report, RULES)


def test_marker_of_unlisted_rule_fails(tmp_path):
    report = write_report(tmp_path / "unlisted.lyrdb", RULES, [("M9.z", "box: (0,0;1,1)")])
    with pytest.raises(DrcError, match="unlisted"):
        read_markers(report, RULES)


def test_report_without_top_cell_fails(tmp_path):
    report = write_report(tmp_path / "headless.lyrdb", RULES, [])
    report.write_text(report.read_text().replace("<top-cell>TOP</top-cell>", ""))
    with pytest.raises(DrcError, match="no top cell"):
        read_markers(report, RULES)


def test_marker_in_placed_cell_moves_to_top(tmp_path):
    cells = [("PAIR", [("MID", "r0 *1 0,40")]), ("MID", [("TOP", "m0 *1 5,2")])]
    item = ("LU.a", "polygon: (57.2,1.61;57.2,2.67;58.0,2.67;58.0,1.61)", "PAIR")
    markers = read_markers(write_report(tmp_path / "placed.lyrdb", RULES, [item], cells), RULES)
    assert markers["LU.a"] == [pytest.approx((62.2, 63.0, -40.67, -39.61))]


def test_marker_in_unplaced_cell_fails(tmp_path):
    item = ("LU.a", "box: (0,0;1,1)", "PAIR")
    for cells in ([], [("PAIR", [])]):
        report = write_report(tmp_path / "unplaced.lyrdb", RULES, [item], cells)
        with pytest.raises(DrcError, match="not placed"):
            read_markers(report, RULES)


def test_marker_in_repeated_cell_fails(tmp_path):
    cells = [("INV_X1", [("TOP", "r0 *1 0,0"), ("TOP", "r0 *1 0,40")])]
    report = write_report(tmp_path / "repeated.lyrdb", RULES, [("LU.a", "box: (0,0;1,1)", "INV_X1")], cells)
    with pytest.raises(DrcError, match="2 places"):
        read_markers(report, RULES)


def test_garbled_placement_fails(tmp_path):
    for trans in ("r0 *1 0,40 junk", "r0 *1 0", ""):
        cells = [("PAIR", [("TOP", trans)])]
        report = write_report(tmp_path / "garbled.lyrdb", RULES, [("LU.a", "box: (0,0;1,1)", "PAIR")], cells)
        with pytest.raises(DrcError, match="garbled placement"):
            read_markers(report, RULES)


def test_looping_placement_fails(tmp_path):
    cells = [("PAIR", [("MID", "r0 *1 0,0")]), ("MID", [("PAIR", "r0 *1 0,0")])]
    report = write_report(tmp_path / "loop.lyrdb", RULES, [("LU.a", "box: (0,0;1,1)", "PAIR")], cells)
    with pytest.raises(DrcError, match="inside itself"):
        read_markers(report, RULES)


# PART LOGS
def write_parts(run_dir, last_lines, runner="INFO | done\n"):
    run_dir.mkdir()
    for part, line in last_lines.items():
        (run_dir / f"ROW_ROW_{part}.log").write_text(f"start\n{line}\n")
    (run_dir / "drc_run_1.log").write_text(runner)
    return run_dir


def test_finished_parts_pass(tmp_path):
    done = {part: f"run for {part} completed in 1.0 seconds" for part in PARTS}
    check_parts(write_parts(tmp_path / "run", done), "ROW_ROW", PARTS)


def test_missing_part_fails(tmp_path):
    run_dir = write_parts(tmp_path / "run", {"latchup": "completed in 1.0 seconds"})
    with pytest.raises(DrcError, match="sg13g2_maximal"):
        check_parts(run_dir, "ROW_ROW", PARTS)


def test_unfinished_part_fails(tmp_path):
    lines = {"latchup": "completed in 1.0 seconds", "sg13g2_maximal": "Executing rule LU.a"}
    with pytest.raises(DrcError, match="did not finish"):
        check_parts(write_parts(tmp_path / "run", lines), "ROW_ROW", PARTS)


def test_part_exception_fails(tmp_path):
    done = {part: "completed in 1.0 seconds" for part in PARTS}
    run_dir = write_parts(tmp_path / "run", done, runner="ERROR | metal1 generated an exception\n")
    with pytest.raises(DrcError, match="failed"):
        check_parts(run_dir, "ROW_ROW", PARTS)


# RUNNER FAILURES
FAKE_RUNNER = """
import pathlib
import sys

options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
run_dir = pathlib.Path(options["run_dir"])
prefix = options["topcell"] + "_" + options["topcell"]
if "--crash" not in sys.argv:
    for part in ("latchup", "sg13g2_maximal"):
        (run_dir / f"{prefix}_{part}.log").write_text("completed in 1.0 seconds\\n")
    (run_dir / "drc_run_1.log").write_text("INFO | done\\n")
    categories = "".join(f"<category><name>{rule}</name></category>" for rule in ("LU.a", "LU.b"))
    (run_dir / f"{prefix}_full.lyrdb").write_text(
        f"<report-database><top-cell>{options['topcell']}</top-cell><categories>{categories}</categories>"
        "<items/></report-database>")
sys.exit(int(options["code"]))
"""


@pytest.fixture
def fake_runner(tmp_path, monkeypatch):
    script = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    script.parent.mkdir(parents=True)
    script.write_text(FAKE_RUNNER)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    def run(code, *extra):
        return call_runner(tmp_path / "row.gds", "ROW", tmp_path / f"run_{code}_{len(extra)}",
                           ["--no_density", f"--code={code}", *extra], 4, PARTS, RULES)
    return run


def test_clean_runner_passes(fake_runner):
    assert counts(fake_runner(0)) == {}


def test_runner_crash_fails(fake_runner):
    with pytest.raises(DrcError, match="no log"):
        fake_runner(1, "--crash")


def test_runner_code_against_report_fails(fake_runner):
    with pytest.raises(DrcError, match="returned 1"):
        fake_runner(1)


def test_missing_runner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(DrcError, match="no DRC runner"):
        runner_script()


# SIDE-BY-SIDE CALLS
def test_failed_call_is_named(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DrcError, match="^feol: PDK_ROOT is not set"):
        call_side_by_side(tmp_path / "rows.gds", "ROWS", tmp_path, {"feol": row_calls(RULES)["feol"]}, 2)
