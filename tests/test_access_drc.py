import collections
import concurrent.futures
import importlib.util
import json
import math
import pathlib
import re
import subprocess
import xml.etree.ElementTree as ET

import pytest

from kitdrc import DrcError, call_runner, python_exe, report_path

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAKE_VIAS = ROOT / "tests" / "cases" / "access_vias" / "make_vias.py"
INV_GDS = ROOT / "build" / "gds" / "INV_X1.gds"
TAP_GDS = ROOT / "build" / "gds" / "TAP.gds"
INV_DUMP = ROOT / "build" / "dump" / "INV_X1.json"
TOP = "ACCESS_VIAS"
DRC_PARTS = 2                                     # klayout processes per runner call

spec = importlib.util.spec_from_file_location("make_vias", MAKE_VIAS)
make_vias = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_vias)


def require(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make cells first")
    return path


def run_make_vias(*arguments):
    return subprocess.run([python_exe(), str(MAKE_VIAS), *map(str, arguments)], capture_output=True, text=True)


# RESULT DATABASE
EDGE_PAIR = re.compile(r"^edge-pair: \(([^;]+);([^)]+)\)[|/]\(([^;]+);([^)]+)\)$")


def edge_gaps(report, rule):
    """((x_min, x_max, y_min, y_max), gap) in um of every edge-pair marker of one rule in a flat report."""
    try:
        root = ET.parse(report).getroot()
    except (ET.ParseError, OSError) as error:
        raise DrcError(f"cannot read {report}: {error}") from error
    cells = [name.text for name in root.iterfind("cells/cell/name")]
    if cells != [TOP]:
        raise DrcError(f"{report} has cells {cells}, expected the flat top cell {TOP} alone")

    gaps = []
    for item in root.iterfind("items/item"):
        if item.findtext("category", "").strip().strip("'") != rule:
            continue
        value = (item.findtext("values/value") or "").strip()
        match = EDGE_PAIR.match(value)
        try:
            (x1, y1), (x2, y2), (x3, y3), (x4, y4) = (tuple(float(v) for v in point.split(","))
                                                      for point in match.groups())
        except (AttributeError, ValueError) as error:
            raise DrcError(f"{rule} marker '{value}' is not an edge pair") from error
        if y1 == y2 and y3 == y4:
            gap = abs(y1 - y3)
        elif x1 == x2 and x3 == x4:
            gap = abs(x1 - x3)
        else:
            raise DrcError(f"{rule} marker '{value}' is not a pair of parallel axis edges")
        box = (min(x1, x2, x3, x4), max(x1, x2, x3, x4), min(y1, y2, y3, y4), max(y1, y2, y3, y4))
        gaps.append((box, round(gap, 6)))
    return gaps


def owner(table, box):
    """Name of the copy whose frame holds a marker box (x_min, x_max, y_min, y_max) in um."""
    x_min, x_max, y_min, y_max = (round(value * 1000) for value in box)
    names = [row["name"] for row in table
             if row["frame"][0] <= x_min and x_max <= row["frame"][2] and row["frame"][1] <= y_min
             and y_max <= row["frame"][3]]
    if len(names) != 1:
        raise DrcError(f"marker at {box} um lies in {len(names)} copies")
    return names[0]


def assign(markers, table):
    found = {row["name"]: collections.Counter() for row in table}
    for rule, boxes in markers.items():
        for box in boxes:
            found[owner(table, box)][rule] += 1
    return found


# DRC RUNS
TABLES = ("activ", "gatpoly", "cont", "nwell", "psd", "metal1", "via1", "metaln")

# A named table turns the extra rules off, so one call takes the tables of the cells' layers and a second
# call the extra rules alone. Both together cost a quarter of one call over every table.
RUNNER_CALLS = {
    "tables": ([f"--table={table}" for table in TABLES], TABLES,
               ("M1.a", "M1.b", "V1.a", "V1.b", "V1.c", "M2.a", "M2.b")),
    "extra": (["--no_feol", "--no_beol", "--no_offgrid", "--no_angle", "--no_density"],
              ("forbidden", "pin", "sg13g2_maximal"),
              ("M1.c1", "M1.d", "V1.c1", "M2.c", "M2.c1", "M2.d")),
}

DrcRun = collections.namedtuple("DrcRun", "table found gaps run_dir")


def run_drc(gds, run_dir, call):
    options, parts, rules = RUNNER_CALLS[call]

    # Flat mode, because the extra rules take four times as long in deep mode here and flat markers
    # come in top cell coordinates.
    markers = call_runner(gds, TOP, run_dir, [*options, "--run_mode=flat"], DRC_PARTS, parts, rules)
    return markers, edge_gaps(report_path(run_dir, TOP), "M1.b")


@pytest.fixture(scope="module")
def drc_run(tmp_path_factory):
    inputs = [require(path) for path in (INV_GDS, TAP_GDS, INV_DUMP)]
    base = tmp_path_factory.mktemp("access_vias")
    gds = base / f"{TOP}.gds"
    made = run_make_vias(*inputs, gds)
    assert made.returncode == 0, made.stderr
    table = json.loads(gds.with_suffix(".json").read_text())["cases"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(RUNNER_CALLS)) as pool:
        futures = {call: pool.submit(run_drc, gds, base / call, call) for call in RUNNER_CALLS}
        results = {}
        for call, future in futures.items():
            try:
                results[call] = future.result()
            except DrcError as error:
                pytest.fail(f"{call}: {error}")

    markers = collections.defaultdict(list)
    gaps = collections.defaultdict(list)
    try:
        for found, pairs in results.values():
            for rule, boxes in found.items():
                markers[rule] += boxes
            for box, gap in pairs:
                gaps[owner(table, box)].append(gap)
        return DrcRun(table, assign(markers, table), dict(gaps), base)
    except DrcError as error:
        pytest.fail(str(error))


def rows(run, *kinds):
    return [row for row in run.table if row["kind"] in kinds]


def dirty(run, *kinds):
    return {row["name"]: dict(run.found[row["name"]]) for row in rows(run, *kinds) if run.found[row["name"]]}


# DRC RESULTS
def test_counted_landings_are_clean(drc_run):
    assert len(rows(drc_run, "counted")) == 12
    assert dirty(drc_run, "bare", "counted") == {}


def test_rejected_landings_break_m1b(drc_run):
    rejected = rows(drc_run, "rejected")
    assert {(row["pin"], row["x"], row["y"], row["caps"]) for row in rejected} == {
        ("Y", 240, 420, "y"), ("Y", 240, 2520, "y")}
    for row in rejected:
        assert set(drc_run.found[row["name"]]) == {"M1.b"}, row["name"]
        assert drc_run.gaps[row["name"]] == [0.145], row["name"]


# DR7: the cut overhangs the end of Y's strap, so pixgen does not count these, and the DRC judges the patch.
def test_track_1_and_6_landings_with_x_caps_are_clean(drc_run):
    uncovered = rows(drc_run, "uncovered")
    assert {(row["pin"], row["x"], row["y"], row["caps"]) for row in uncovered} == {
        ("Y", 240, 420, "x"), ("Y", 240, 2520, "x")}
    assert dirty(drc_run, "uncovered") == {}


def test_m1b_limit_and_just_past(drc_run):
    assert len(rows(drc_run, "limit")) == 2 and len(rows(drc_run, "past")) == 2
    assert dirty(drc_run, "limit") == {}
    for row in rows(drc_run, "past"):
        assert dict(drc_run.found[row["name"]]) == {"M1.b": 1}, row["name"]
        assert drc_run.gaps[row["name"]] == [0.175], row["name"]


# HAND COUNT
def space(a, b):
    return math.hypot(max(0, a[0] - b[2], b[0] - a[2]), max(0, a[1] - b[3], b[1] - a[3]))


def test_hand_count_of_inv_x1():
    dump = json.loads(require(INV_DUMP).read_text())
    width = dump["width"]
    metal1 = [shape["box"] for shape in dump["shapes"] if shape["layer"] == [8, 0]]
    texts = {label["text"]: (label["x"], label["y"]) for label in dump["labels"] if label["layer"] == [8, 25]}
    assert not [shape for shape in dump["shapes"] if shape["layer"] == [10, 0]]

    def holding(name):
        x, y = texts[name]
        return [box for box in metal1 if box[0] <= x <= box[2] and box[1] <= y <= box[3]]

    # the pin's Metal1 is every box that touches the labelled one
    def piece(name):
        found = holding(name)
        while True:
            more = [box for box in metal1 if box not in found and any(space(box, own) == 0 for own in found)]
            if not more:
                return found
            found += more

    # count with the cut on one box of the pin, either enclosure 0.18 from other Metal1 and 0.09 from the sides
    counts = {}
    for pin in ("A", "Y"):
        own = piece(pin)
        others = [box for box in metal1 if box not in own]
        counts[pin] = 0
        for x in range(240, width, 480):
            for y in range(420, 2940, 420):
                if not any(box[0] <= x - 95 and x + 95 <= box[2] and box[1] <= y - 95 and y + 95 <= box[3]
                           for box in own):
                    continue
                enclosures = [(x - 145, y - 105, x + 145, y + 105), (x - 105, y - 145, x + 105, y + 145)]
                counts[pin] += any(box[0] >= 90 and box[2] <= width - 90
                                   and min(space(box, other) for other in others) >= 180 for box in enclosures)
    assert counts == {"A": 2, "Y": 4}
    assert counts == {pin["name"]: len(pin["access"]) for pin in dump["pins"] if pin["name"] in counts}

    # Y at (0.24, 0.42) and (0.24, 2.52)
    (strap,) = holding("Y")
    (vss,) = [box for box in holding("VSS") if box[2] - box[0] == width]
    (vdd,) = [box for box in holding("VDD") if box[2] - box[0] == width]
    assert (vss[3], vdd[1]) == (130, 2810)
    assert (420 - 95 - 50) - vss[3] == 145 and vdd[1] - (2520 + 95 + 50) == 145
    assert (420 - 95 - 10) - vss[3] == 185 and vdd[1] - (2520 + 95 + 10) == 185
    assert 420 - 95 < strap[1] == 340 and 2520 + 95 > strap[3] == 2600


# CASE LIST
def test_case_list_of_inv_x1():
    _, width, shapes, labels, pins = make_vias.read_dump(require(INV_DUMP))
    cases = make_vias.landing_cases(width, shapes, labels, pins)
    assert collections.Counter(case.kind for case in cases) == {
        "bare": 1, "counted": 12, "rejected": 2, "uncovered": 2, "limit": 2, "past": 2}
    assert [(case.pin, case.x, case.y, case.caps) for case in cases if case.kind in ("limit", "past")] == [
        ("Y", 240, 1260, "x"), ("Y", 245, 1260, "x"), ("Y", 240, 415, "x"), ("Y", 240, 410, "x")]


def strap_dump(foreign_top, access, metal2_bottom=None):
    shapes = [{"layer": [8, 0], "box": [135, 1000, 345, 1500]}, {"layer": [8, 0], "box": [100, 600, 400, foreign_top]}]
    if metal2_bottom is not None:
        shapes.append({"layer": [10, 0], "box": [100, metal2_bottom, 400, 2000]})
    return {"cell": "INV_X1", "dbu_um": 0.001, "width": 1440, "height": 2940, "shapes": shapes,
            "labels": [{"layer": [8, 25], "text": "Y", "x": 240, "y": 1260}],
            "pins": [{"name": "Y", "access": access}]}


def strap_cases(tmp_path, dump):
    path = tmp_path / "strap.json"
    path.write_text(json.dumps(dump))
    _, width, shapes, labels, pins = make_vias.read_dump(path)
    return {(case.kind, case.caps) for case in make_vias.landing_cases(width, shapes, labels, pins)
            if case.kind in ("counted", "rejected", "uncovered")}


def test_metal1_space_limit(tmp_path):
    assert strap_cases(tmp_path, strap_dump(935, [[240, 1260]])) == {("counted", "x"), ("counted", "y")}
    assert strap_cases(tmp_path, strap_dump(940, [[240, 1260]])) == {("counted", "x"), ("rejected", "y")}


def test_metal2_space_limit(tmp_path):
    assert ("counted", "x") in strap_cases(tmp_path, strap_dump(700, [[240, 1260]], metal2_bottom=1570))
    assert strap_cases(tmp_path, strap_dump(700, [], metal2_bottom=1565)) == set()
    with pytest.raises(make_vias.ViaError, match="lists"):
        strap_cases(tmp_path, strap_dump(700, [[240, 1260]], metal2_bottom=1565))


def test_side_limit():
    assert make_vias.judge(235, 1260, "x", [], 1440) == math.inf
    assert make_vias.judge(230, 1260, "x", [], 1440) is None
    assert make_vias.judge(1205, 1260, "x", [], 1440) == math.inf
    assert make_vias.judge(1210, 1260, "x", [], 1440) is None


def test_tightest_in_either_order():
    near = make_vias.Case("counted", "A", 720, 1260, "y", 185.0)
    far = make_vias.Case("counted", "Y", 240, 1260, "x", 190.0)
    assert make_vias.tightest([near, far]) == near
    assert make_vias.tightest([far, near]) == near
    with pytest.raises(make_vias.ViaError):
        make_vias.tightest([])


def test_probe_moves_toward_nearest_metal1():
    case = make_vias.Case("counted", "A", 720, 1260, "y", 185.0)
    below, above = (685, 0, 845, 930), (685, 1590, 845, 2940)
    assert make_vias.probe(case, [below], 175, "past").y == 1250
    assert make_vias.probe(case._replace(gap=185.0), [above], 175, "past").y == 1270
    assert make_vias.probe(case, [below, above], 180, "limit").y == 1255


# COMMAND LINE
@pytest.fixture
def inputs():
    return [require(path) for path in (INV_GDS, TAP_GDS, INV_DUMP)]


def test_layout_has_one_copy_per_case(inputs, tmp_path):
    made = run_make_vias(*inputs, tmp_path / "vias.gds")
    assert made.returncode == 0, made.stderr
    table = json.loads((tmp_path / "vias.json").read_text())["cases"]
    assert len(table) == 21
    frames = sorted(row["frame"][:1] + row["frame"][2:3] for row in table)
    assert all(left[1] < right[0] for left, right in zip(frames, frames[1:]))


def test_missing_dump_fails(inputs, tmp_path):
    made = run_make_vias(inputs[0], inputs[1], tmp_path / "none.json", tmp_path / "vias.gds")
    assert made.returncode != 0
    assert "no dump" in made.stderr
    assert not (tmp_path / "vias.gds").exists()


def test_missing_gds_fails(inputs, tmp_path):
    made = run_make_vias(tmp_path / "INV_X1.gds", inputs[1], inputs[2], tmp_path / "vias.gds")
    assert made.returncode != 0
    assert "no GDS" in made.stderr
    assert not (tmp_path / "vias.gds").exists()


def test_dump_without_pins_fails(inputs, tmp_path):
    dump = json.loads(inputs[2].read_text())
    del dump["pins"]
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(dump))
    made = run_make_vias(inputs[0], inputs[1], garbled, tmp_path / "vias.gds")
    assert made.returncode != 0
    assert "no 'pins'" in made.stderr


def test_unparsed_dump_fails(inputs, tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(inputs[2].read_text()[:200])
    made = run_make_vias(inputs[0], inputs[1], garbled, tmp_path / "vias.gds")
    assert made.returncode != 0
    assert "cannot parse" in made.stderr


def test_dump_against_its_metal1_fails(inputs, tmp_path):
    dump = json.loads(inputs[2].read_text())
    next(pin for pin in dump["pins"] if pin["name"] == "Y")["access"].append([240, 420])
    wrong = tmp_path / "wrong.json"
    wrong.write_text(json.dumps(dump))
    made = run_make_vias(inputs[0], inputs[1], wrong, tmp_path / "vias.gds")
    assert made.returncode != 0
    assert "pin Y" in made.stderr


# REPORT READING
def write_report(path, items, cells=(TOP,)):
    cell_text = "".join(f"<cell><name>{name}</name></cell>" for name in cells)
    item_text = "".join(f"<item><category>'{rule}'</category><cell>{cells[0]}</cell>"
                        f"<values><value>{value}</value></values></item>" for rule, value in items)
    path.write_text(f"<?xml version='1.0' encoding='utf-8'?><report-database><categories>"
                    f"<category><name>M1.b</name></category></categories><cells>{cell_text}</cells>"
                    f"<items>{item_text}</items></report-database>")
    return path


TABLE = [{"name": "V00", "frame": [-1000, -1000, 4360, 3940]},
         {"name": "V01", "frame": [7640, -1000, 13000, 3940]}]


def test_markers_go_to_their_copy_in_either_order():
    first, second = (1.04, 1.31, 0.13, 0.275), (8.95, 9.2, 2.665, 2.81)
    for boxes in ([first, second], [second, first]):
        found = assign({"M1.b": boxes}, TABLE)
        assert found == {"V00": {"M1.b": 1}, "V01": {"M1.b": 1}}
    assert assign({"M1.b": [(4.3, 4.36, -1.0, 3.94)]}, TABLE) == {"V00": {"M1.b": 1}, "V01": {}}


def test_marker_between_copies_fails():
    for box in ((5.0, 5.2, 0.1, 0.2), (4.3, 4.365, 0.1, 0.2), (1.0, 1.2, -1.005, 0.2), (1.0, 1.2, 2.9, 3.945)):
        with pytest.raises(DrcError, match="0 copies"):
            assign({"M1.b": [box]}, TABLE)


def test_edge_gaps_of_both_directions(tmp_path):
    items = [("M1.b", "edge-pair: (52.828,0.13;53.252,0.13)|(53.145,0.275;52.935,0.275)"),
             ("M1.b", "edge-pair: (1.5,0.2;1.5,0.9)/(1.68,0.9;1.68,0.2)")]
    gaps = edge_gaps(write_report(tmp_path / "pairs.lyrdb", items), "M1.b")
    assert gaps == [((52.828, 53.252, 0.13, 0.275), 0.145), ((1.5, 1.68, 0.2, 0.9), 0.18)]


def test_garbled_edge_pair_fails(tmp_path):
    for value in ("polygon: (0,0;0,1;1,1;1,0)", "edge-pair: (0,0;1,1)|(0,1;1,2)"):
        with pytest.raises(DrcError, match="edge pair|axis"):
            edge_gaps(write_report(tmp_path / "odd.lyrdb", [("M1.b", value)]), "M1.b")


def test_hierarchical_report_fails(tmp_path):
    report = write_report(tmp_path / "deep.lyrdb", [], cells=(TOP, "INV_X1"))
    with pytest.raises(DrcError, match="flat top cell"):
        edge_gaps(report, "M1.b")


def test_missing_report_fails(tmp_path):
    with pytest.raises(DrcError, match="cannot read"):
        edge_gaps(tmp_path / "none.lyrdb", "M1.b")


# RUNNER FAILURES
def test_runner_crash_fails(tmp_path, monkeypatch):
    script = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    script.parent.mkdir(parents=True)
    script.write_text("import sys\nsys.exit(1)\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(DrcError, match="no log"):
        run_drc(tmp_path / "vias.gds", tmp_path / "run", "tables")
