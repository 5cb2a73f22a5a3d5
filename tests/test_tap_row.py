import collections
import concurrent.futures
import importlib.util
import os
import pathlib
import re
import subprocess
import xml.etree.ElementTree as ET

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAKE_ROWS = ROOT / "tests" / "cases" / "tap_row" / "make_rows.py"
CELL_GDS = ROOT / "build" / "gds"
LATCHUP_RULES = ("LU.a", "LU.b")
SECOND_TAP_X = 36.0
DRC_PARTS = 4                                     # klayout processes per runner call

spec = importlib.util.spec_from_file_location("make_rows", MAKE_ROWS)
make_rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_rows)


class DrcError(Exception):
    pass


def python_exe():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set")
    return python


def cell_gds(folder=CELL_GDS):
    paths = [folder / "INV_X1.gds", folder / "TAP.gds"]
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path} is missing, run make cells first")
    return paths


def run_make_rows(*arguments):
    return subprocess.run([python_exe(), str(MAKE_ROWS), *map(str, arguments)],
                          capture_output=True, text=True)


# RESULT DATABASE
COORDINATE = re.compile(r"(-?\d+(?:\.\d+)?(?:[eE]-?\d+)?),(-?\d+(?:\.\d+)?(?:[eE]-?\d+)?)")


def read_markers(report, required=LATCHUP_RULES):
    """Markers of a DRC report as {rule: [(x_min, x_max), ...]}, every category listed."""
    report = pathlib.Path(report)
    if not report.is_file():
        raise DrcError(f"no DRC report at {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as error:
        raise DrcError(f"cannot parse {report}: {error}") from error
    if root.tag != "report-database":
        raise DrcError(f"{report} is not a report database (root {root.tag})")

    markers = {}
    for name in root.iterfind("categories/category/name"):
        markers[name.text.strip()] = []
    for rule in required:
        if rule not in markers:
            raise DrcError(f"{report} has no category {rule}, so the rule did not run")

    for item in root.iterfind("items/item"):
        category = item.findtext("category", "").strip().strip("'")
        if category not in markers:
            raise DrcError(f"{report} has a marker of unlisted category '{category}'")
        xs = []
        for value in item.iterfind("values/value"):
            xs += [float(x) for x, _ in COORDINATE.findall(value.text or "")]
        if not xs:
            raise DrcError(f"{report} has a {category} marker without coordinates")
        markers[category].append((min(xs), max(xs)))
    return markers


def check_parts(run_dir, prefix, required):
    """Fail unless every rule deck part of a runner call finished."""
    run_dir = pathlib.Path(run_dir)
    logs = {path.name[len(prefix) + 1:-len(".log")]: path for path in run_dir.glob(f"{prefix}_*.log")}
    for part in required:
        if part not in logs:
            raise DrcError(f"no log of DRC part {part} in {run_dir}")
    for part, path in sorted(logs.items()):
        lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
        if not lines or "completed in" not in lines[-1]:
            raise DrcError(f"DRC part {part} did not finish, see {path}")

    runner_logs = list(run_dir.glob("drc_run_*.log"))
    if len(runner_logs) != 1:
        raise DrcError(f"expected one runner log in {run_dir}, found {len(runner_logs)}")
    text = runner_logs[0].read_text(errors="replace")
    if "exception" in text or "Traceback" in text:
        raise DrcError(f"a DRC part failed, see {runner_logs[0]}")


def leftmost(markers, rules):
    xs = [x_min for rule in rules for x_min, _ in markers.get(rule, [])]
    return min(xs) if xs else None


def counts(markers):
    return {rule: len(found) for rule, found in markers.items() if found}


# DRC RUNS
CASES = {
    "left_125": ("left", 125),
    "both_125": ("both", 125),
    "left_110": ("left", 110),
}

DrcRun = collections.namedtuple("DrcRun", "taps markers run_dir")


# The extra rules (LU.a among them) run only when no table is named, so the FEOL and extra
# rules come from one call and Metal1, the only BEOL layer of the rows, from a second one.
RUNNER_CALLS = {
    "feol": (["--no_density", "--no_beol"], "full", ("latchup", "sg13g2_maximal"), LATCHUP_RULES),
    "metal1": (["--table=metal1"], "metal1", ("metal1",), ("M1.a", "M1.b")),
}


def runner_script():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DrcError("PDK_ROOT is not set")
    script = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not script.is_file():
        raise DrcError(f"no DRC runner at {script}")
    return script


def run_drc(gds, top, run_dir, call):
    options, report, parts, rules = RUNNER_CALLS[call]
    run_dir.mkdir(parents=True)

    # Keep --mp above 1, because a single-part run ignores --run_dir and writes under the working folder.
    command = [python_exe(), str(runner_script()), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
               *options, f"--mp={DRC_PARTS}", "--density_thr=1"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=run_dir)
    (run_dir / "runner.out").write_text(result.stdout + result.stderr)

    prefix = f"{top}_{top}"
    check_parts(run_dir, prefix, parts)
    markers = read_markers(run_dir / f"{prefix}_{report}.lyrdb", rules)

    # The runner returns 1 for violations, so only a code that disagrees with the report is a crash.
    expected = 1 if counts(markers) else 0
    if result.returncode != expected:
        raise DrcError(f"DRC runner returned {result.returncode} for {counts(markers)}, see {run_dir}")
    return markers


@pytest.fixture(scope="module")
def drc_runs(tmp_path_factory):
    cells = cell_gds()

    base = tmp_path_factory.mktemp("tap_row")
    jobs = {}
    for case, (policy, sites) in CASES.items():
        top = f"ROW_{policy}_{sites}"
        gds = base / f"{top}.gds"
        made = run_make_rows(sites, policy, *cells, gds)
        assert made.returncode == 0, made.stderr
        taps = [int(site) for site in re.search(r"^TAP sites: (.*)$", made.stdout, re.M).group(1).split()]
        run_dir = base / case
        jobs[case] = (gds, top, run_dir, taps)

    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs) * len(RUNNER_CALLS)) as pool:
        futures = {(case, call): pool.submit(run_drc, gds, top, run_dir / call, call)
                   for case, (gds, top, run_dir, _) in jobs.items() for call in RUNNER_CALLS}
        for case, (_, _, run_dir, taps) in jobs.items():
            markers = collections.defaultdict(list)
            for call in RUNNER_CALLS:
                try:
                    found = futures[(case, call)].result()
                except DrcError as error:
                    pytest.fail(f"{case} {call}: {error}")
                for rule, places in found.items():
                    markers[rule] += places
            runs[case] = DrcRun(taps, dict(markers), run_dir)
    return runs


# DRC RESULTS
def test_left_policy_fails_latchup_at_right_end(drc_runs):
    run = drc_runs["left_125"]
    assert run.taps == [0, 75]
    found = counts(run.markers)
    assert any(rule in found for rule in LATCHUP_RULES), f"no LU.a or LU.b marker, found {found}"
    assert leftmost(run.markers, run.markers.keys()) > SECOND_TAP_X, f"marker left of {SECOND_TAP_X} um: {run.markers}"


def test_both_policy_is_clean(drc_runs):
    run = drc_runs["both_125"]
    assert run.taps[0] == 0 and run.taps[-1] == 123
    assert counts(run.markers) == {}


def test_short_left_row_hides_fault(drc_runs):
    run = drc_runs["left_110"]
    assert run.taps == [0, 75]
    found = counts(run.markers)
    assert not any(rule in found for rule in LATCHUP_RULES), f"latch-up markers in a 52.8 um row: {found}"


# TAP PLACEMENT
def check_both_policy(sites):
    taps = make_rows.tap_sites(sites, "both")
    gaps = [b - a for a, b in zip(taps, taps[1:])]
    assert taps[0] == 0
    assert taps[-1] == sites - make_rows.TAP_SITES
    assert max(gaps) <= make_rows.TAP_PITCH
    assert max(gaps) - min(gaps) <= 1
    return taps


def test_both_policy_positions():
    assert check_both_policy(125) == [0, 61, 123]
    assert len(check_both_policy(300)) == 5


def test_both_policy_pitch_limit():
    assert check_both_policy(77) == [0, 75]
    assert check_both_policy(78) == [0, 38, 76]


def test_left_policy_positions():
    assert make_rows.tap_sites(125, "left") == [0, 75]
    assert make_rows.tap_sites(77, "left") == [0, 75]
    assert make_rows.tap_sites(76, "left") == [0]


def test_shortest_row():
    assert make_rows.tap_sites(2, "both") == [0]
    with pytest.raises(make_rows.RowError):
        make_rows.tap_sites(1, "both")


@pytest.mark.parametrize("policy", make_rows.POLICIES)
@pytest.mark.parametrize("sites", [2, 3, 4, 5, 79, 110, 125, 151])
def test_row_covers_every_site_once(policy, sites):
    site = 0
    for start, kind, width in make_rows.row_slots(sites, policy):
        assert start == site
        assert width == {"inv": 3, "tap": 2}.get(kind, width)
        assert kind != "fill" or width in (1, 2)
        site += width
    assert site == sites


# COMMAND LINE
@pytest.fixture
def cells():
    return cell_gds()


def test_missing_cell_folder_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="make cells"):
        cell_gds(tmp_path)


def test_rows_are_continuous(cells, tmp_path):
    output = tmp_path / "row.gds"
    made = run_make_rows(125, "both", *cells, output)
    assert made.returncode == 0, made.stderr
    assert "TAP sites: 0 61 123" in made.stdout

    layout = db.Layout()
    layout.read(str(output))
    top = layout.cell("ROW_both_125")
    assert top is not None and len(layout.top_cells()) == 1
    nwell = db.Region(top.begin_shapes_rec(layout.layer(31, 0))).merged()
    spans = sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in nwell.each()))
    assert spans == [(-240, -3180, 60240, -1300), (-240, 1300, 60240, 3180)]
    taps = [inst for inst in top.each_inst() if inst.cell.name == "TAP"]
    assert len(taps) == 6


def test_missing_gds_fails(cells, tmp_path):
    made = run_make_rows(125, "both", tmp_path / "INV_X1.gds", cells[1], tmp_path / "row.gds")
    assert made.returncode != 0
    assert "no GDS" in made.stderr
    assert not (tmp_path / "row.gds").exists()


def test_garbled_gds_fails(cells, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream\n")
    made = run_make_rows(125, "both", garbled, cells[1], tmp_path / "row.gds")
    assert made.returncode != 0
    assert "cannot read" in made.stderr


def test_wrong_cell_fails(cells, tmp_path):
    made = run_make_rows(125, "both", cells[1], cells[1], tmp_path / "row.gds")
    assert made.returncode != 0
    assert "no cell INV_X1" in made.stderr


def test_unknown_policy_fails(cells, tmp_path):
    made = run_make_rows(125, "right", *cells, tmp_path / "row.gds")
    assert made.returncode != 0
    assert "unknown policy" in made.stderr


def test_short_length_fails(cells, tmp_path):
    made = run_make_rows(1, "both", *cells, tmp_path / "row.gds")
    assert made.returncode != 0
    assert "shorter than a TAP" in made.stderr


# REPORT READING
def write_report(path, categories, items):
    category_text = "".join(f"<category><name>{name}</name><categories/></category>" for name in categories)
    item_text = "".join(
        f"<item><category>'{rule}'</category><cell>TOP</cell><values><value>{value}</value></values></item>"
        for rule, value in items)
    path.write_text(f"<?xml version='1.0' encoding='utf-8'?><report-database><categories>{category_text}"
                    f"</categories><cells/><items>{item_text}</items></report-database>")
    return path


def test_leftmost_marker_in_either_order(tmp_path):
    near = ("LU.a", "polygon: (37.2,1.61;37.2,2.67;38.0,2.67;38.0,1.61)")
    far = ("LU.b", "polygon: (58.6,0.27;58.6,0.99;59.4,0.99;59.4,0.27)")
    for order in ([near, far], [far, near]):
        markers = read_markers(write_report(tmp_path / "order.lyrdb", LATCHUP_RULES, order))
        assert leftmost(markers, LATCHUP_RULES) == pytest.approx(37.2)
        assert counts(markers) == {"LU.a": 1, "LU.b": 1}


def test_edge_pair_marker(tmp_path):
    item = ("M1.b", "edge-pair: (1.5,0.2;1.5,0.9)|(1.6,0.9;1.6,0.2)")
    markers = read_markers(write_report(tmp_path / "pair.lyrdb", [*LATCHUP_RULES, "M1.b"], [item]))
    assert markers["M1.b"] == [(1.5, 1.6)]


def test_missing_report_fails(tmp_path):
    with pytest.raises(DrcError, match="no DRC report"):
        read_markers(tmp_path / "none.lyrdb")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "garbled.lyrdb"
    report.write_text("<report-database><items><item>")
    with pytest.raises(DrcError, match="cannot parse"):
        read_markers(report)


def test_report_without_latchup_rule_fails(tmp_path):
    report = write_report(tmp_path / "no_lu_a.lyrdb", ["LU.b"], [])
    with pytest.raises(DrcError, match="LU.a"):
        read_markers(report)


def test_marker_without_coordinates_fails(tmp_path):
    report = write_report(tmp_path / "blank.lyrdb", LATCHUP_RULES, [("LU.a", "text: 'x'")])
    with pytest.raises(DrcError, match="without coordinates"):
        read_markers(report)


def test_marker_of_unlisted_rule_fails(tmp_path):
    report = write_report(tmp_path / "unlisted.lyrdb", LATCHUP_RULES, [("M9.z", "box: (0,0;1,1)")])
    with pytest.raises(DrcError, match="unlisted"):
        read_markers(report)


# PART LOGS
PARTS = RUNNER_CALLS["feol"][2]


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
        f"<report-database><categories>{categories}</categories><items/></report-database>")
sys.exit(int(options["code"]))
"""


@pytest.fixture
def fake_runner(tmp_path, monkeypatch):
    script = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    script.parent.mkdir(parents=True)
    script.write_text(FAKE_RUNNER)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    def run(code, *extra):
        monkeypatch.setitem(RUNNER_CALLS, "fake", (["--no_density", f"--code={code}", *extra], "full",
                                                   ("latchup", "sg13g2_maximal"), LATCHUP_RULES))
        return run_drc(tmp_path / "row.gds", "ROW", tmp_path / f"run_{code}_{len(extra)}", "fake")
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
