import filecmp
import json
import subprocess
from pathlib import Path

import pytest

from test_gds_xor import compare_layouts

ROOT = Path(__file__).resolve().parent.parent
PIXGEN = ROOT / "build" / "cmake" / "pixgen"
TEMPLATE = ROOT / "tech" / "template.toml"
CELLS = ["INV_X1", "TAP"]


def run_pixgen(cell_dir, out, *extra):
    if not PIXGEN.is_file():
        pytest.fail(f"{PIXGEN} is missing, run make pixgen first")
    return subprocess.run(
        [str(PIXGEN), "--template", str(TEMPLATE), "--cell", str(cell_dir),
         "--gds", str(out / "cell.gds"), "--lef", str(out / "cell.lef"), "--dump", str(out / "cell.json"), *extra],
        capture_output=True, text=True)


@pytest.mark.parametrize("cell", CELLS)
def test_two_runs_give_identical_views(cell, tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    for out in (first, second):
        result = run_pixgen(ROOT / "cells" / cell, out)
        assert result.returncode == 0, result.stderr
    for name in ("cell.gds", "cell.lef", "cell.json"):
        assert filecmp.cmp(first / name, second / name, shallow=False), name


def test_access_points_are_printed():
    result = subprocess.run([str(PIXGEN), "--template", str(TEMPLATE), "--cell", str(ROOT / "cells" / "INV_X1")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "pin A: 2 access points (0.720, 1.260) (1.200, 1.260)" in result.stdout
    assert "pin Y: 4 access points" in result.stdout


def test_a_bad_cell_writes_nothing(tmp_path):
    cell = tmp_path / "INV_X1"
    cell.mkdir()
    source = (ROOT / "cells" / "INV_X1" / "INV_X1.cdl").read_text()
    (cell / "INV_X1.cdl").write_text(source.replace("w=1.06u l=0.13u", "w=1.06u l=0.14u"))
    (cell / "INV_X1.cell.toml").write_text((ROOT / "cells" / "INV_X1" / "INV_X1.cell.toml").read_text())
    out = tmp_path / "out"
    result = run_pixgen(cell, out)
    assert result.returncode == 1
    assert "INV_X1.cdl:5:" in result.stderr
    assert not out.exists() or not any(out.iterdir())


def test_a_missing_cell_fails(tmp_path):
    result = run_pixgen(tmp_path / "NO_SUCH", tmp_path / "out")
    assert result.returncode == 1
    assert "NO_SUCH.cdl" in result.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_klayout_writer_gives_the_same_layout(cell, tmp_path):
    own, reference = tmp_path / "own", tmp_path / "klayout"
    assert run_pixgen(ROOT / "cells" / cell, own).returncode == 0
    result = run_pixgen(ROOT / "cells" / cell, reference, "--writer", "klayout")
    assert result.returncode == 0, result.stderr
    assert compare_layouts(own / "cell.gds", reference / "cell.gds") == []
    assert not list(reference.glob("*.dump.json"))


def test_unknown_writer_is_refused(tmp_path):
    result = run_pixgen(ROOT / "cells" / "INV_X1", tmp_path, "--writer", "gdstk")
    assert result.returncode == 2
    assert not (tmp_path / "cell.gds").exists()


# PROBLEM DUMP
def dump_problem(cell_dir, path, *extra):
    if not PIXGEN.is_file():
        pytest.fail(f"{PIXGEN} is missing, run make pixgen first")
    return subprocess.run([str(PIXGEN), "--template", str(TEMPLATE), "--cell", str(cell_dir),
                           "--dump-problem", str(path), *extra], capture_output=True, text=True)


def test_dump_problem_writes_the_folded_fingers(tmp_path):
    path = tmp_path / "problem" / "FOLD_X1.json"
    result = dump_problem(ROOT / "tests" / "cases" / "placement" / "FOLD_X1", path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""
    problem = json.loads(path.read_text())
    assert problem["cell"] == "FOLD_X1"
    assert [(finger["device"], finger["fold"], finger["type"], finger["width"]) for finger in problem["fingers"]] == [
        ("MN0", 0, "nmos", 365), ("MN0", 1, "nmos", 365), ("MN1", 0, "nmos", 720)]


@pytest.mark.parametrize("mode", ["--minimum", "--placement-only"])
def test_dump_problem_goes_alone(tmp_path, mode):
    result = dump_problem(ROOT / "cells" / "INV_X1", tmp_path / "INV_X1.json", mode)
    assert result.returncode == 2
    assert not (tmp_path / "INV_X1.json").exists()
