import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "count_access.py"
TEMPLATE = ROOT / "tech" / "template.toml"
PIXGEN = Path(os.environ.get("PIXGEN", ROOT / "build" / "cmake" / "pixgen"))
HEIGHT = 2940

spec = importlib.util.spec_from_file_location("count_access", SCRIPT)
count_access = importlib.util.module_from_spec(spec)
spec.loader.exec_module(count_access)


# HAND LAYOUTS
def cut(x, y):
    return (x - 95, y - 95, x + 95, y + 95)


def write_cell(path, width=1440, metal1=(), metal2=(), via1=(), labels=(), rails=True, outline=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("HAND_X1")
    layer = {name: layout.layer(number, datatype) for name, (number, datatype) in {
        "metal1": (8, 0), "text": (8, 25), "via1": (19, 0), "metal2": (10, 0), "outline": (189, 4)}.items()}

    if outline:
        top.shapes(layer["outline"]).insert(db.Box(0, 0, width, HEIGHT))
    if rails:
        metal1 = [(0, -130, width, 130), (0, HEIGHT - 130, width, HEIGHT + 130), *metal1]
        labels = [("VSS", width // 2, 0), ("VDD", width // 2, HEIGHT), *labels]
    for name, boxes in (("metal1", metal1), ("metal2", metal2), ("via1", via1)):
        for box in boxes:
            top.shapes(layer[name]).insert(db.Box(*box))
    for text, x, y in labels:
        top.shapes(layer["text"]).insert(db.Text(text, db.Trans(db.Vector(x, y))))
    layout.write(str(path))
    return path


def points(path, pin="A"):
    _, found, _ = count_access.count_access(path, TEMPLATE)
    return found[pin]


def single_pin(tmp_path, x, y, **extra):
    """Pin A drawn as the bare Via1 cut at (x, y), with the given neighbours."""
    return write_cell(tmp_path / "cell.gds", metal1=[cut(x, y), *extra.pop("metal1", ())],
                      labels=[("A", x, y)], **extra)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments), "--template", str(TEMPLATE)],
                          capture_output=True, text=True)


# METAL1 SPACE
# Enclosures of a cut at (720, 1260): end caps along x span x 575..865, along y span y 1115..1405.
def m1_blockers(right, top):
    return [(865 + right, 1155, 1200, 1365), (615, 1405 + top, 825, 1700)]


@pytest.mark.parametrize("space, expected", [(180, [(720, 1260)]), (175, [])])
def test_foreign_metal1_at_m1b(tmp_path, space, expected):
    assert points(single_pin(tmp_path, 720, 1260, metal1=m1_blockers(space, space))) == expected


@pytest.mark.parametrize("right, top", [(175, 180), (180, 175)])
def test_either_orientation_is_enough(tmp_path, right, top):
    assert points(single_pin(tmp_path, 720, 1260, metal1=m1_blockers(right, top))) == [(720, 1260)]


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_foreign_metal1_decides(tmp_path, order):
    near, far = (1040, 1000, 1200, 1200), (1045, 1300, 1200, 1500)
    above = (615, 1580, 825, 1700)
    assert points(single_pin(tmp_path, 720, 1260, metal1=[*[near, far][::order], above])) == []
    assert points(single_pin(tmp_path, 720, 1260, metal1=[far, above])) == [(720, 1260)]


# Corner to corner on track 1, where the x-cap enclosure (575..865, 315..525) is the only one left
@pytest.mark.parametrize("step, expected", [(128, [(720, 420)]), (127, [])])
def test_corner_space_is_euclidean(tmp_path, step, expected):
    blocker = (865 + step, 525 + step, 1200, 900)
    assert points(single_pin(tmp_path, 720, 420, metal1=[blocker])) == expected


# CELL SIDES
@pytest.mark.parametrize("width, expected", [(1435, [(1200, 420)]), (1430, [])])
def test_right_side_keep_out(tmp_path, width, expected):
    assert points(single_pin(tmp_path, 1200, 420, width=width)) == expected


# TRACK 1
def test_track_1_takes_x_caps_alone(tmp_path):
    assert points(single_pin(tmp_path, 720, 420)) == [(720, 420)]

    # 0.175 from the x-cap enclosure and 0.215 from the y-cap one
    blocker = (1040, 315, 1200, 640)
    assert points(single_pin(tmp_path, 720, 420, metal1=[blocker])) == []
    assert points(single_pin(tmp_path, 720, 840, metal1=[(1040, 620, 1200, 1060)])) == [(720, 840)]


# CUT ON THE PIN
def test_cut_half_off_the_pin(tmp_path):
    cell = write_cell(tmp_path / "cell.gds", metal1=[(525, 1165, 720, 1355)], labels=[("A", 600, 1260)])
    assert points(cell) == []


def test_cut_on_two_abutting_pieces(tmp_path):
    cell = write_cell(tmp_path / "cell.gds", metal1=[(525, 1165, 720, 1355), (720, 1165, 915, 1355)],
                      labels=[("A", 600, 1260)])
    assert points(cell) == [(720, 1260)]


# METAL2 SPACE
# Metal2 enclosures of a cut at (720, 1260): end caps along x span x 575..865, along y span y 1115..1405.
def m2_blockers(right, top):
    return [(865 + right, 1160, 1300, 1360), (620, 1405 + top, 820, 1900)]


@pytest.mark.parametrize("space, expected", [(210, [(720, 1260)]), (205, [])])
def test_foreign_metal2_at_m2b(tmp_path, space, expected):
    assert points(single_pin(tmp_path, 720, 1260, metal2=m2_blockers(space, space))) == expected


@pytest.mark.parametrize("right, top", [(205, 210), (210, 205)])
def test_either_metal2_orientation_is_enough(tmp_path, right, top):
    assert points(single_pin(tmp_path, 720, 1260, metal2=m2_blockers(right, top))) == [(720, 1260)]


@pytest.mark.parametrize("via, expected", [([cut(1200, 1260)], [(720, 1260), (1200, 1260)]),
                                           ([], [(720, 1260)])])
def test_metal2_of_the_own_net(tmp_path, via, expected):
    cell = write_cell(tmp_path / "cell.gds", metal1=[(575, 1155, 1345, 1365)], metal2=[(1100, 1160, 1300, 2000)],
                      via1=via, labels=[("A", 720, 1260)])
    assert points(cell) == expected


# BAD INPUT
def assert_refused(result, message):
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_good_cell_is_printed(tmp_path):
    result = run_script(single_pin(tmp_path, 720, 1260))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["HAND_X1: 1 signal pins", "  pin A: 1 access points (0.720, 1.260)"]


def test_missing_gds_fails(tmp_path):
    assert_refused(run_script(tmp_path / "none.gds"), "no such GDS file")


def test_truncated_gds_fails(tmp_path):
    cell = single_pin(tmp_path, 720, 1260)
    cell.write_bytes(cell.read_bytes()[:300])
    assert_refused(run_script(cell), "unreadable GDS")


def test_text_file_as_gds_fails(tmp_path):
    cell = tmp_path / "cell.gds"
    cell.write_text("HAND_X1 A 0.720 1.260\n")
    assert_refused(run_script(cell), "unreadable GDS")


def test_cell_without_prboundary_fails(tmp_path):
    cell = write_cell(tmp_path / "cell.gds", metal1=[cut(720, 1260)], labels=[("A", 720, 1260)], outline=False)
    assert_refused(run_script(cell), "no prBoundary")


def test_label_off_metal1_fails(tmp_path):
    cell = write_cell(tmp_path / "cell.gds", metal1=[cut(720, 1260)], labels=[("A", 720, 1500)])
    assert_refused(run_script(cell), "pin label A at 720,1500 sits on no Metal1")


def test_cell_without_labels_fails(tmp_path):
    cell = write_cell(tmp_path / "cell.gds", metal1=[cut(720, 1260)], rails=False)
    assert_refused(run_script(cell), "no pin labels")


def test_two_pins_on_one_net_fail(tmp_path):
    cell = write_cell(tmp_path / "cell.gds", metal1=[(575, 1155, 1345, 1365)],
                      labels=[("A", 720, 1260), ("B", 1200, 1260)])
    assert_refused(run_script(cell), "pins A and B are one net")


def test_missing_template_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(single_pin(tmp_path, 720, 1260)),
                             "--template", str(tmp_path / "none.toml")], capture_output=True, text=True)
    assert_refused(result, "cannot read template")


# PIXGEN AGAINST THIS COUNT
PIN_LINE = re.compile(r"pin (\S+): (\d+) access points((?: \(-?\d+\.\d+, -?\d+\.\d+\))*)")
POINT = re.compile(r"\((-?\d+\.\d+), (-?\d+\.\d+)\)")


def pixgen_points(stdout):
    found = {}
    for line in stdout.splitlines():
        match = PIN_LINE.fullmatch(line.strip())
        if not match:
            continue
        listed = [(round(float(x) * 1000), round(float(y) * 1000)) for x, y in POINT.findall(match[3])]
        assert len(listed) == int(match[2]), line
        found[match[1]] = sorted(listed)
    return found


@pytest.mark.parametrize("cell", ["INV_X1", "NAND2_X1"])
def test_pixgen_count_matches(cell, tmp_path):
    if not PIXGEN.is_file():
        pytest.fail(f"{PIXGEN} is missing, run make pixgen first")
    gds = tmp_path / f"{cell}.gds"
    result = subprocess.run([str(PIXGEN), "--template", str(TEMPLATE), "--cell", str(ROOT / "cells" / cell),
                             "--gds", str(gds)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    claimed = pixgen_points(result.stdout)
    assert claimed, f"pixgen printed no access points:\n{result.stdout}"
    name, counted, _ = count_access.count_access(gds, TEMPLATE)
    assert name == cell
    assert {pin: sorted(found) for pin, found in counted.items()} == claimed
