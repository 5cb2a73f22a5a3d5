import collections
import importlib.util
import pathlib
import subprocess

import klayout.db as db
import pytest

from kitdrc import DrcError, call_side_by_side, counts, python_exe, read_markers, row_calls, write_report

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAKE_ROWS = ROOT / "tests" / "cases" / "tap_row" / "make_rows.py"
CELL_GDS = ROOT / "build" / "gds"
LATCHUP_RULES = ("LU.a", "LU.b")
SECOND_TAP_X = 36.0
DRC_PARTS = 4                                     # klayout processes per runner call

spec = importlib.util.spec_from_file_location("make_rows", MAKE_ROWS)
make_rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_rows)


def cell_gds(folder=CELL_GDS):
    paths = [folder / "INV_X1.gds", folder / "TAP.gds"]
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path} is missing, run make cells first")
    return paths


def run_make_rows(*arguments):
    return subprocess.run([python_exe(), str(MAKE_ROWS), *map(str, arguments)],
                          capture_output=True, text=True)


def leftmost(markers, rules):
    xs = [box[0] for rule in rules for box in markers.get(rule, [])]
    return min(xs) if xs else None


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
    try:
        for found in call_side_by_side(gds, top.name, base, row_calls(LATCHUP_RULES), DRC_PARTS).values():
            for case, split in split_by_band(found, bands).items():
                for rule, places in split.items():
                    markers[case][rule] += places
    except DrcError as error:
        pytest.fail(str(error))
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
def test_leftmost_marker_in_either_order(tmp_path):
    near = ("LU.a", "polygon: (37.2,1.61;37.2,2.67;38.0,2.67;38.0,1.61)")
    far = ("LU.b", "polygon: (58.6,0.27;58.6,0.99;59.4,0.99;59.4,0.27)")
    for order in ([near, far], [far, near]):
        markers = read_markers(write_report(tmp_path / "order.lyrdb", LATCHUP_RULES, order), LATCHUP_RULES)
        assert leftmost(markers, LATCHUP_RULES) == pytest.approx(37.2)
        assert counts(markers) == {"LU.a": 1, "LU.b": 1}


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
