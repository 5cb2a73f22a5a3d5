import shutil
import subprocess
from pathlib import Path

import pytest

from kitdrc import python_exe

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "agreement.py"
FAKES = ROOT / "tests" / "cases" / "agreement"
CELLS = ("INV_X1", "NAND2_X1", "MUX2_X1")
PROGRAMS = ("pixgen", "pixenum")


def fake_build(folder, programs=PROGRAMS):
    folder.mkdir()
    for program in programs:
        shutil.copy(FAKES / program, folder / program)
        (folder / program).chmod(0o755)
    return folder


def run_agreement(build, pixgen="sites 4", pixenum="sites 4", cells=()):
    environment = {"PATH": "/usr/bin:/bin", "AGREEMENT_PIXGEN": pixgen, "AGREEMENT_PIXENUM": pixenum}
    return subprocess.run([python_exe(), str(SCRIPT), "--build", str(build), *map(str, cells)],
                          capture_output=True, text=True, env=environment)


# VERDICTS
def test_agreement_passes(tmp_path):
    result = run_agreement(fake_build(tmp_path / "build"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].split()[:3] == ["cell", "z3", "sites"]
    for cell in CELLS:
        assert f"{cell}: agree at 4 sites" in result.stdout
        assert any(line.split()[:4] == [cell, "4", "221660", "0.030"] for line in result.stdout.splitlines())


@pytest.mark.parametrize("z3, enum, side", [(3, 4, "narrower"), (4, 5, "narrower"), (5, 4, "wider"), (4, 3, "wider")])
def test_unequal_widths_fail(tmp_path, z3, enum, side):
    result = run_agreement(fake_build(tmp_path / "build"), f"sites {z3}", f"sites {enum}")
    assert result.returncode == 1
    for cell in CELLS:
        assert f"{cell}: z3 {side} than pixenum ({z3} against {enum} sites)" in result.stdout
    assert "agree" not in result.stdout


def test_one_cell_on_the_command_line(tmp_path):
    result = run_agreement(fake_build(tmp_path / "build"), cells=[ROOT / "cells" / "NAND2_X1"])
    assert result.returncode == 0, result.stderr
    assert "NAND2_X1: agree at 4 sites" in result.stdout
    assert "INV_X1" not in result.stdout


# PROGRAM FAILURES
@pytest.mark.parametrize("program", PROGRAMS)
def test_missing_program_fails(tmp_path, program):
    other = next(name for name in PROGRAMS if name != program)
    result = run_agreement(fake_build(tmp_path / "build", [other]))
    assert result.returncode == 1
    for cell in CELLS:
        assert f"{cell}: {program} is missing" in result.stderr


@pytest.mark.parametrize("program", PROGRAMS)
@pytest.mark.parametrize("answer, message", [
    ("exit 3", "exited with 3"),
    ("garbled", "printed a garbled result line"),
    ("silent", "printed no result line"),
    ("twice", "printed 2 lines"),
    ("rename OTHER_X1", "reports cell OTHER_X1"),
])
def test_bad_answer_fails(tmp_path, program, answer, message):
    answers = {name: answer if name == program else "sites 4" for name in PROGRAMS}
    result = run_agreement(fake_build(tmp_path / "build"), **answers)
    assert result.returncode == 1
    for cell in CELLS:
        assert f"{cell}: {program} {message}" in result.stderr
    assert "agree" not in result.stdout

