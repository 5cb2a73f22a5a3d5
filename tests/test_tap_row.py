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
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE]-?\d+)?"
COORDINATE = re.compile(f"({NUMBER}),({NUMBER})")
TRANSFORM = re.compile(f"[rm]\\d+ \\*{NUMBER} {NUMBER},{NUMBER}")


def cell_references(root):
    references = {}
    for cell in root.iterfind("cells/cell"):
        name = cell.findtext("name", "").strip()
        variant = cell.findtext("variant", "").strip()
        references[f"{name}:{variant}" if variant else name] = [
            (ref.findtext("parent", "").strip(), ref.findtext("trans", "").strip())
            for ref in cell.iterfind("references/ref")]
    return references


def top_transform(references, top, cell, report):
    """Transformation of the cell a marker is reported in into the top cell of the report."""
    trans = db.DCplxTrans()
    chain = [cell]
    while chain[-1] != top:
        places = references.get(chain[-1])
        if not places:
            raise DrcError(f"{report} has a marker in cell '{chain[-1]}', which is not placed in {top}")

        # A cell placed more than once holds one marker for several places, which no single row pair owns.
        if len(places) != 1:
            raise DrcError(f"{report} lists cell {chain[-1]} at {len(places)} places")
        parent, text = places[0]
        if not TRANSFORM.fullmatch(text):
            raise DrcError(f"{report} has a garbled placement '{text}' of cell {chain[-1]}")
        if parent in chain:
            raise DrcError(f"{report} places cell {chain[-1]} inside itself")
        trans = db.DCplxTrans.from_s(text) * trans
        chain.append(parent)
    return trans


def read_markers(report, required=LATCHUP_RULES):
    """Markers of a DRC report as {rule: [(x_min, x_max, y_min, y_max), ...]} in top cell coordinates."""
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
    top = root.findtext("top-cell", "").strip()
    if not top:
        raise DrcError(f"{report} names no top cell")
    references = cell_references(root)

    for item in root.iterfind("items/item"):
        category = item.findtext("category", "").strip().strip("'")
        if category not in markers:
            raise DrcError(f"{report} has a marker of unlisted category '{category}'")
        trans = top_transform(references, top, item.findtext("cell", "").strip(), report)
        points = []
        for value in item.iterfind("values/value"):
            points += [trans * db.DPoint(float(x), float(y))
                       for x, y in COORDINATE.findall(value.text or "")]
        if not points:
            raise DrcError(f"{report} has a {category} marker without coordinates")
        xs = [point.x for point in points]
        ys = [point.y for point in points]
        markers[category].append((min(xs), max(xs), min(ys), max(ys)))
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
    xs = [box[0] for rule in rules for box in markers.get(rule, [])]
    return min(xs) if xs else None


def counts(markers):
    return {rule: len(found) for rule, found in markers.items() if found}


# ROW PAIR BANDS
BAND_TOLERANCE = 0.0005                           # half a database unit


def split_by_band(markers, bands):
    """Markers of the stacked layout as {case: {rule: [box, ...]}}, by the row pair band holding each."""
    ordered = sorted(bands.items(), key=lambda band: band[1])
    for (lower, (_, top)), (upper, (bottom, _)) in zip(ordered, ordered[1:]):
        if bottom <= top:
            raise DrcError(f"bands of {lower} and {upper} overlap")

    split = {case: {rule: [] for rule in markers} for case in bands}
    for rule, boxes in markers.items():
        for box in boxes:
            holders = [case for case, (bottom, top) in bands.items()
                       if bottom - BAND_TOLERANCE <= box[2] and box[3] <= top + BAND_TOLERANCE]
            if not holders:
                raise DrcError(f"{rule} marker at y {box[2]} to {box[3]} lies in no row pair band")
            split[holders[0]][rule].append(box)
    return split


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


# KLayout start-up dominates each rule deck part, so the row pairs share one stacked layout and one pair of
# runner calls, and every marker goes back to its pair by its y position.
@pytest.fixture(scope="module")
def drc_runs(tmp_path_factory):
    cells = cell_gds()
    base = tmp_path_factory.mktemp("tap_row")
    try:
        layout, top, pairs = make_rows.build_stack([(sites, policy) for policy, sites in CASES.values()], *cells)
    except make_rows.RowError as error:
        pytest.fail(f"cannot stack the row pairs: {error}")
    gds = base / f"{top.name}.gds"
    layout.write(str(gds))
    bands = {case: (pair.y_min, pair.y_max) for case, pair in zip(CASES, pairs)}

    markers = {case: collections.defaultdict(list) for case in CASES}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(RUNNER_CALLS)) as pool:
        futures = {call: pool.submit(run_drc, gds, top.name, base / call, call) for call in RUNNER_CALLS}
        for call, future in futures.items():
            try:
                split = split_by_band(future.result(), bands)
            except DrcError as error:
                pytest.fail(f"{call}: {error}")
            for case, found in split.items():
                for rule, places in found.items():
                    markers[case][rule] += places
    return {case: DrcRun(pair.taps, dict(markers[case]), base) for case, pair in zip(CASES, pairs)}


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


# STACKED LAYOUT
STACK = [(125, "left"), (110, "left"), (125, "both")]


@pytest.mark.parametrize("pairs", [STACK, STACK[::-1]], ids=["forward", "reverse"])
def test_stack_bands_follow_pair_order(cells, pairs):
    layout, top, placed = make_rows.build_stack(pairs, *cells)
    assert top.name == make_rows.STACK_NAME and len(layout.top_cells()) == 1
    assert [pair.name for pair in placed] == [f"ROW_{policy}_{sites}" for sites, policy in pairs]
    assert [pair.taps for pair in placed] == [make_rows.tap_sites(sites, policy) for sites, policy in pairs]
    for lower, upper in zip(placed, placed[1:]):
        assert upper.y_min - lower.y_max == pytest.approx(make_rows.PAIR_GAP)

    boxes = {inst.cell.name: inst.dbbox() for inst in top.each_inst()}
    assert len(boxes) == len(pairs)
    for pair in placed:
        assert (boxes[pair.name].bottom, boxes[pair.name].top) == pytest.approx((pair.y_min, pair.y_max))
    for lower, upper in zip(placed, placed[1:]):
        gap = db.Region(db.DBox(-10, lower.y_max, 100, upper.y_min).to_itype(layout.dbu))
        for layer in layout.layer_indexes():
            assert (db.Region(top.begin_shapes_rec(layer)) & gap).is_empty()

    bands = {pair.name: (pair.y_min, pair.y_max) for pair in placed}
    markers = {"NW.b": [(box.left, box.right, box.bottom, box.top) for box in boxes.values()]}
    split = split_by_band(markers, bands)
    for name, box in boxes.items():
        assert split[name]["NW.b"] == [(box.left, box.right, box.bottom, box.top)]


def test_stack_gap_limit(cells):
    with pytest.raises(make_rows.RowError, match="latch-up reach"):
        make_rows.build_stack(STACK, *cells, gap=make_rows.LATCHUP_REACH)
    _, _, placed = make_rows.build_stack(STACK, *cells, gap=make_rows.LATCHUP_REACH + 0.001)
    assert placed[1].y_min - placed[0].y_max == pytest.approx(make_rows.LATCHUP_REACH + 0.001)


def test_empty_stack_fails(cells):
    with pytest.raises(make_rows.RowError, match="no row pair"):
        make_rows.build_stack([], *cells)


def test_repeated_pair_fails(cells):
    with pytest.raises(make_rows.RowError, match="given twice"):
        make_rows.build_stack([(125, "left"), (110, "left"), (125, "left")], *cells)


def test_stack_with_missing_gds_fails(cells, tmp_path):
    with pytest.raises(make_rows.RowError, match="no GDS"):
        make_rows.build_stack(STACK, tmp_path / "INV_X1.gds", cells[1])


def test_stack_with_unknown_policy_fails(cells):
    with pytest.raises(make_rows.RowError, match="unknown policy"):
        make_rows.build_stack([(125, "left"), (125, "right")], *cells)


# REPORT READING
def write_report(path, categories, items, cells=()):
    category_text = "".join(f"<category><name>{name}</name><categories/></category>" for name in categories)
    cell_text = "".join(
        f"<cell><name>{name}</name><variant/><references>"
        + "".join(f"<ref><parent>{parent}</parent><trans>{trans}</trans></ref>" for parent, trans in places)
        + "</references></cell>"
        for name, places in [("TOP", []), *cells])
    item_text = "".join(
        f"<item><category>'{item[0]}'</category><cell>{item[2] if len(item) > 2 else 'TOP'}</cell>"
        f"<values><value>{item[1]}</value></values></item>"
        for item in items)
    path.write_text(f"<?xml version='1.0' encoding='utf-8'?><report-database><top-cell>TOP</top-cell>"
                    f"<categories>{category_text}</categories><cells>{cell_text}</cells>"
                    f"<items>{item_text}</items></report-database>")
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
    assert markers["M1.b"] == [(1.5, 1.6, 0.2, 0.9)]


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


def test_report_without_top_cell_fails(tmp_path):
    report = write_report(tmp_path / "headless.lyrdb", LATCHUP_RULES, [])
    report.write_text(report.read_text().replace("<top-cell>TOP</top-cell>", ""))
    with pytest.raises(DrcError, match="no top cell"):
        read_markers(report)


def test_marker_in_placed_cell_moves_to_top(tmp_path):
    cells = [("PAIR", [("MID", "r0 *1 0,40")]), ("MID", [("TOP", "m0 *1 5,2")])]
    item = ("LU.a", "polygon: (57.2,1.61;57.2,2.67;58.0,2.67;58.0,1.61)", "PAIR")
    markers = read_markers(write_report(tmp_path / "placed.lyrdb", LATCHUP_RULES, [item], cells))
    assert markers["LU.a"] == [pytest.approx((62.2, 63.0, -40.67, -39.61))]


def test_marker_in_unplaced_cell_fails(tmp_path):
    item = ("LU.a", "box: (0,0;1,1)", "PAIR")
    for cells in ([], [("PAIR", [])]):
        report = write_report(tmp_path / "unplaced.lyrdb", LATCHUP_RULES, [item], cells)
        with pytest.raises(DrcError, match="not placed"):
            read_markers(report)


def test_marker_in_repeated_cell_fails(tmp_path):
    cells = [("INV_X1", [("TOP", "r0 *1 0,0"), ("TOP", "r0 *1 0,40")])]
    report = write_report(tmp_path / "repeated.lyrdb", LATCHUP_RULES, [("LU.a", "box: (0,0;1,1)", "INV_X1")], cells)
    with pytest.raises(DrcError, match="2 places"):
        read_markers(report)


def test_garbled_placement_fails(tmp_path):
    for trans in ("r0 *1 0,40 junk", "r0 *1 0", ""):
        cells = [("PAIR", [("TOP", trans)])]
        report = write_report(tmp_path / "garbled.lyrdb", LATCHUP_RULES, [("LU.a", "box: (0,0;1,1)", "PAIR")], cells)
        with pytest.raises(DrcError, match="garbled placement"):
            read_markers(report)


def test_looping_placement_fails(tmp_path):
    cells = [("PAIR", [("MID", "r0 *1 0,0")]), ("MID", [("PAIR", "r0 *1 0,0")])]
    report = write_report(tmp_path / "loop.lyrdb", LATCHUP_RULES, [("LU.a", "box: (0,0;1,1)", "PAIR")], cells)
    with pytest.raises(DrcError, match="inside itself"):
        read_markers(report)


# MARKER BANDS
BANDS = {"low": (0.0, 6.36), "high": (36.36, 42.72)}


def test_markers_split_by_band_in_either_order():
    low = (57.2, 58.0, 1.61, 2.67)
    high = (57.2, 58.0, 37.97, 39.03)
    markers = {"LU.a": [low, high], "LU.b": [high]}
    for bands in (BANDS, dict(reversed(BANDS.items()))):
        split = split_by_band(markers, bands)
        assert split["low"] == {"LU.a": [low], "LU.b": []}
        assert split["high"] == {"LU.a": [high], "LU.b": [high]}


def test_marker_on_band_edge_passes():
    edges = [(0.0, 1.0, -0.0004, 1.0), (0.0, 1.0, 5.0, 6.3604), (0.0, 1.0, 36.36, 37.0), (0.0, 1.0, 42.0, 42.72)]
    split = split_by_band({"NW.b": edges}, BANDS)
    assert [len(split[case]["NW.b"]) for case in BANDS] == [2, 2]


def test_marker_past_band_edge_fails():
    for box in [(0.0, 1.0, -0.001, 1.0), (0.0, 1.0, 5.0, 6.361), (0.0, 1.0, 36.359, 37.0), (0.0, 1.0, 42.0, 42.721)]:
        with pytest.raises(DrcError, match="no row pair band"):
            split_by_band({"NW.b": [box]}, BANDS)


def test_marker_in_gap_fails():
    with pytest.raises(DrcError, match="no row pair band"):
        split_by_band({"NW.b": [(0.0, 1.0, 20.0, 21.0)]}, BANDS)


def test_marker_across_gap_fails():
    with pytest.raises(DrcError, match="no row pair band"):
        split_by_band({"NW.b": [(0.0, 1.0, 5.0, 37.0)]}, BANDS)


def test_overlapping_bands_fail():
    for bands in ({"low": (0.0, 6.36), "high": (6.36, 12.72)}, {"high": (5.0, 11.36), "low": (0.0, 6.36)}):
        with pytest.raises(DrcError, match="overlap"):
            split_by_band({}, bands)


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
