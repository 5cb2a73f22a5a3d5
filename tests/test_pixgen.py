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


def run_pixgen(cell_dir, out, *extra, template=TEMPLATE):
    if not PIXGEN.is_file():
        pytest.fail(f"{PIXGEN} is missing, run make pixgen first")
    return subprocess.run(
        [str(PIXGEN), "--template", str(template), "--cell", str(cell_dir),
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


# REFUSED INPUTS
OLD_VIEWS = {"cell.gds": b"old gds\n", "cell.lef": b"old lef\n", "cell.json": b"old dump\n"}
CASES = ROOT / "tests" / "cases" / "placement"


def refused(cell_dir, out, *extra, template=TEMPLATE):
    """The message of a run over old views that must fail, leave them as they were and add nothing"""
    out.mkdir(parents=True, exist_ok=True)
    for name, data in OLD_VIEWS.items():
        (out / name).write_bytes(data)
    result = run_pixgen(cell_dir, out, *extra, template=template)
    assert result.returncode == 1, result.stderr
    assert {path.name: path.read_bytes() for path in out.iterdir()} == OLD_VIEWS
    return result.stderr


def copy_cell(name, folder, edit=None, part="cdl"):
    cell = folder / name
    cell.mkdir(parents=True)
    for suffix in ("cdl", "cell.toml"):
        text = (ROOT / "cells" / name / f"{name}.{suffix}").read_text()
        if suffix == part and edit:
            assert edit[0] in text
            text = text.replace(edit[0], edit[1])
        (cell / f"{name}.{suffix}").write_text(text)
    return cell


def template_with(folder, old, new):
    text = TEMPLATE.read_text()
    assert old in text
    path = folder / "template.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_a_floating_gate_is_refused(tmp_path):
    message = refused(CASES / "FLOATING_X1", tmp_path / "out")
    assert "FLOATING_X1.cdl:7: MN1 has its gate on net G, which is no port and no source or drain of any device" in message


def test_a_renamed_gate_is_refused(tmp_path):
    cell = copy_cell("NAND2_X1", tmp_path, ("MN1 n1 B VSS", "MN1 n1 C VSS"))
    message = refused(cell, tmp_path / "out")
    assert f"{cell / 'NAND2_X1.cdl'}:7: MN1 has its gate on net C," in message


# Gates on nets that only a drain drives (SN and m) pass
def test_a_gate_driven_by_a_drain_passes(tmp_path):
    result = dump_problem(CASES / "MUX2_X1", tmp_path / "MUX2_X1.json")
    assert result.returncode == 0, result.stderr
    result = run_pixgen(copy_cell("NAND2_X1", tmp_path), tmp_path / "out")
    assert result.returncode == 0, result.stderr


def test_a_function_of_no_pin_is_refused(tmp_path):
    cell = copy_cell("NAND2_X1", tmp_path, ('Y = "!(A&B)"', 'Y = "!(A&C)"'), part="cell.toml")
    message = refused(cell, tmp_path / "out")
    assert f"{cell / 'NAND2_X1.cell.toml'}:14: function.Y reads C, which is not a pin of NAND2_X1" in message


@pytest.mark.parametrize("width", ["0", "-0.48"])
def test_a_site_width_past_zero_is_refused(tmp_path, width):
    template = template_with(tmp_path, "width = 0.48\n", f"width = {width}\n")
    message = refused(ROOT / "cells" / "INV_X1", tmp_path / "out", template=template)
    assert f"{template}:11: site.width is {width} um, must be greater than zero" in message


# One grid step is the least site width, and INV_X1 is then 204 sites wide
def test_a_site_width_of_one_grid_step_passes(tmp_path):
    template = template_with(tmp_path, "width = 0.48\n", "width = 0.005\n")
    result = subprocess.run([str(PIXGEN), "--template", str(template), "--cell", str(ROOT / "cells" / "INV_X1"),
                             "--minimum"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "INV_X1: minimum 204 sites" in result.stdout


def test_a_template_syntax_error_gives_line_and_column(tmp_path):
    template = template_with(tmp_path, "width = 0.48\n", "width = 0.48.\n")
    message = refused(ROOT / "cells" / "INV_X1", tmp_path / "out", template=template)
    assert f"{template}:11:13: " in message


def test_a_cell_source_syntax_error_gives_line_and_column(tmp_path):
    cell = copy_cell("NAND2_X1", tmp_path, ('Y = "!(A&B)"', "Y = !(A&B)"), part="cell.toml")
    message = refused(cell, tmp_path / "out")
    assert f"{cell / 'NAND2_X1.cell.toml'}:14:5: " in message
    assert "could not determine value type" in message


def test_a_fold_off_the_grid_names_the_netlist(tmp_path):
    message = refused(CASES / "OFFGRID_X1", tmp_path / "out")
    assert "OFFGRID_X1.cdl:5: MN0 w=0.725u folds into 2 fingers of 362.5 nm, off the 5 nm manufacturing grid" in message
    assert "cell.toml" not in message


# 0.73 um folds into two fingers of 365 nm
def test_a_fold_on_the_grid_passes(tmp_path):
    cell = tmp_path / "OFFGRID_X1"
    cell.mkdir()
    for suffix in ("cdl", "cell.toml"):
        text = (CASES / "OFFGRID_X1" / f"OFFGRID_X1.{suffix}").read_text()
        (cell / f"OFFGRID_X1.{suffix}").write_text(text.replace("w=0.725u", "w=0.73u"))
    result = dump_problem(cell, tmp_path / "OFFGRID_X1.json")
    assert result.returncode == 0, result.stderr
    assert [finger["width"] for finger in json.loads((tmp_path / "OFFGRID_X1.json").read_text())["fingers"]] == [365, 365]


# VIEWS TOGETHER
def blocked_lef(out, how):
    """A LEF path that cannot be written: a directory in its place, or a parent that is a regular file"""
    if how == "directory":
        (out / "cell.lef").unlink()
        (out / "cell.lef").mkdir()
        return None
    return out / "cell.json" / "cell.lef"


@pytest.mark.parametrize("writer", ["own", "klayout"])
@pytest.mark.parametrize("how", ["directory", "parent"])
def test_a_view_that_cannot_be_written_keeps_the_old_views(tmp_path, writer, how):
    out = tmp_path / "out"
    assert run_pixgen(ROOT / "cells" / "TAP", out).returncode == 0
    lef = blocked_lef(out, how)
    before = {path.name: path.read_bytes() for path in out.iterdir() if path.is_file()}
    names = sorted(path.name for path in out.iterdir())

    command = [str(PIXGEN), "--template", str(TEMPLATE), "--cell", str(ROOT / "cells" / "INV_X1"),
               "--gds", str(out / "cell.gds"), "--lef", str(lef or out / "cell.lef"), "--dump", str(out / "cell.json"),
               "--writer", writer]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1, result.stderr
    assert "cell.lef" in result.stderr
    assert {path.name: path.read_bytes() for path in out.iterdir() if path.is_file()} == before
    assert sorted(path.name for path in out.iterdir()) == names


# The same run with the LEF path free replaces all three views
@pytest.mark.parametrize("writer", ["own", "klayout"])
def test_views_that_can_be_written_replace_the_old_ones(tmp_path, writer):
    out, fresh = tmp_path / "out", tmp_path / "fresh"
    assert run_pixgen(ROOT / "cells" / "TAP", out).returncode == 0
    old = {path.name: path.read_bytes() for path in out.iterdir()}
    assert run_pixgen(ROOT / "cells" / "INV_X1", fresh).returncode == 0
    result = run_pixgen(ROOT / "cells" / "INV_X1", out, "--writer", writer)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == ["cell.gds", "cell.json", "cell.lef"]
    for name in ("cell.lef", "cell.json"):
        assert (out / name).read_bytes() == (fresh / name).read_bytes()
    assert (out / "cell.gds").read_bytes() != old["cell.gds"]
    assert compare_layouts(out / "cell.gds", fresh / "cell.gds") == []
