import shutil
import subprocess
from pathlib import Path

import pytest

from kitdrc import python_exe

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "agreement.py"
FAKES = ROOT / "tests" / "cases" / "agreement"
FAKE_CPSAT = FAKES / "cpsat_place.py"
CELLS = ("INV_X1", "NAND2_X1", "MUX2_X1")
PROGRAMS = ("pixgen", "pixenum")
SOLVERS = ("z3", "CP-SAT", "pixenum")


def fake_build(folder, programs=PROGRAMS):
    folder.mkdir()
    for program in programs:
        shutil.copy(FAKES / program, folder / program)
        (folder / program).chmod(0o755)
    return folder


def run_agreement(build, pixgen="sites 4", cpsat="sites 4", pixenum="sites 4", dump="write", cells=(),
                  solver=FAKE_CPSAT):
    environment = {"PATH": "/usr/bin:/bin", "AGREEMENT_PIXGEN": pixgen, "AGREEMENT_CPSAT": cpsat,
                   "AGREEMENT_PIXENUM": pixenum, "AGREEMENT_DUMP": dump}
    return subprocess.run([python_exe(), str(SCRIPT), "--build", str(build), "--cpsat", str(solver),
                           *map(str, cells)], capture_output=True, text=True, env=environment)


def answers(sites):
    return {"pixgen": f"sites {sites[0]}", "cpsat": f"sites {sites[1]}", "pixenum": f"sites {sites[2]}"}


def table_row(stdout, cell):
    return next(line.split() for line in stdout.splitlines() if line.startswith(cell + " "))


# VERDICTS
def test_agreement_passes(tmp_path):
    result = run_agreement(fake_build(tmp_path / "build"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].split()[:3] == ["cell", "z3", "sites"]
    assert "CP-SAT status" in result.stdout.splitlines()[0]
    for cell in CELLS:
        assert f"{cell}: agree at 4 sites" in result.stdout
        assert table_row(result.stdout, cell) == [cell, "4", "221660", "0.030", "s", "4", "OPTIMAL", "0.0120",
                                                  "0.050", "s", "4", "1530", "12", "0.004", "s"]


# Each solver in turn gives the odd figure, below and above the other two.
@pytest.mark.parametrize("odd", range(3))
@pytest.mark.parametrize("odd_sites, common, side", [(3, 4, "narrower"), (4, 5, "narrower"),
                                                     (5, 4, "wider"), (4, 3, "wider")])
def test_odd_one_out_is_named(tmp_path, odd, odd_sites, common, side):
    sites = [common] * 3
    sites[odd] = odd_sites
    result = run_agreement(fake_build(tmp_path / "build"), **answers(sites))
    assert result.returncode == 1
    others = " and ".join(solver for k, solver in enumerate(SOLVERS) if k != odd)
    for cell in CELLS:
        assert f"{cell}: {SOLVERS[odd]} {side} than {others} ({odd_sites} against {common} sites)" in result.stdout
    assert "agree" not in result.stdout


@pytest.mark.parametrize("sites", [(3, 4, 5), (5, 4, 3), (4, 5, 3)])
def test_three_figures_are_named(tmp_path, sites):
    result = run_agreement(fake_build(tmp_path / "build"), **answers(sites))
    assert result.returncode == 1
    for cell in CELLS:
        assert f"{cell}: all three differ (z3 {sites[0]}, CP-SAT {sites[1]}, pixenum {sites[2]} sites)" in result.stdout


def test_one_cell_on_the_command_line(tmp_path):
    result = run_agreement(fake_build(tmp_path / "build"), cells=[ROOT / "cells" / "NAND2_X1"])
    assert result.returncode == 0, result.stderr
    assert "NAND2_X1: agree at 4 sites" in result.stdout
    assert "INV_X1" not in result.stdout


# PROGRAM FAILURES
def test_missing_pixgen_fails_z3_and_cpsat(tmp_path):
    result = run_agreement(fake_build(tmp_path / "build", ["pixenum"]))
    assert result.returncode == 1
    for cell in CELLS:
        assert result.stderr.count(f"{cell}: pixgen is missing") == 2


def test_missing_pixenum_fails(tmp_path):
    result = run_agreement(fake_build(tmp_path / "build", ["pixgen"]))
    assert result.returncode == 1
    for cell in CELLS:
        assert f"{cell}: pixenum is missing" in result.stderr


def test_missing_cpsat_script_fails(tmp_path):
    result = run_agreement(fake_build(tmp_path / "build"), solver=tmp_path / "cpsat_place.py")
    assert result.returncode == 1
    for cell in CELLS:
        assert f"{cell}: cpsat_place.py is missing at" in result.stderr
    assert "agree" not in result.stdout


@pytest.mark.parametrize("program, keyword", [("pixgen", "pixgen"), ("cpsat_place.py", "cpsat"),
                                              ("pixenum", "pixenum")])
@pytest.mark.parametrize("answer, message", [
    ("exit 3", "exited with 3"),
    ("garbled", "printed a garbled result line"),
    ("silent", "printed no result line"),
    ("twice", "printed 2 lines"),
    ("rename OTHER_X1", "reports cell OTHER_X1"),
])
def test_bad_answer_fails(tmp_path, program, keyword, answer, message):
    result = run_agreement(fake_build(tmp_path / "build"), **{keyword: answer})
    assert result.returncode == 1
    for cell in CELLS:
        assert f"{cell}: {program} {message}" in result.stderr
    assert "agree" not in result.stdout


@pytest.mark.parametrize("dump, message", [("exit 3", "pixgen --dump-problem exited with 3"),
                                           ("none", "pixgen --dump-problem wrote no problem file")])
def test_problem_dump_failure_fails(tmp_path, dump, message):
    result = run_agreement(fake_build(tmp_path / "build"), dump=dump)
    assert result.returncode == 1
    for cell in CELLS:
        assert f"{cell}: {message}" in result.stderr
    assert "agree" not in result.stdout


# CP-SAT STATUS
@pytest.mark.parametrize("status", ["FEASIBLE", "UNKNOWN", "INFEASIBLE", "MODEL_INVALID"])
def test_cpsat_stopped_short_fails(tmp_path, status):
    result = run_agreement(fake_build(tmp_path / "build"), cpsat=f"stopped {status}")
    assert result.returncode == 1
    for cell in CELLS:
        assert f"{cell}: cpsat_place.py exited with 1: cpsat_place: {cell}: CP-SAT {status} at" in result.stderr
        assert table_row(result.stdout, cell)[5:8] == ["-", status, "30.0010"]
    assert "agree" not in result.stdout


def test_cpsat_line_without_optimal_fails(tmp_path):
    result = run_agreement(fake_build(tmp_path / "build"), cpsat="status FEASIBLE")
    assert result.returncode == 1
    for cell in CELLS:
        assert f"{cell}: cpsat_place.py status FEASIBLE is not OPTIMAL" in result.stderr
    assert "agree" not in result.stdout
