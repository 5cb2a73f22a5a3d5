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
                  solver=FAKE_CPSAT, suite=None, answers=None):
    environment = {"PATH": "/usr/bin:/bin", "AGREEMENT_PIXGEN": pixgen, "AGREEMENT_CPSAT": cpsat,
                   "AGREEMENT_PIXENUM": pixenum, "AGREEMENT_DUMP": dump, **(answers or {})}
    options = ["--suite", str(suite)] if suite is not None else []
    return subprocess.run([python_exe(), str(SCRIPT), "--build", str(build), "--cpsat", str(solver), *options,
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


# SUITE
SUITE_CELLS = ("SUITE_A1", "SUITE_B1")


def suite_folder(folder, cells=SUITE_CELLS):
    folder.mkdir()
    for cell in cells:
        (folder / cell).mkdir()
        (folder / cell / f"{cell}.cdl").write_text(f".SUBCKT {cell}\n.ENDS\n")
        (folder / cell / f"{cell}.cell.toml").write_text(f'[cell]\nname = "{cell}"\n')
    return folder


def suite_lines(stdout):
    return stdout[stdout.index("\nsuite "):].splitlines()


def test_suite_cells_agree(tmp_path):
    result = run_agreement(fake_build(tmp_path / "build"), suite=suite_folder(tmp_path / "suite"))
    assert result.returncode == 0, result.stderr
    lines = suite_lines(result.stdout)
    assert lines[1] == f"suite {tmp_path / 'suite'}: 2 cells, z3 and CP-SAT"
    assert lines[2].split() == ["cell", "z3", "sites", "z3", "rlimit", "z3", "time", "CP-SAT", "sites",
                                "CP-SAT", "status", "deterministic", "time"]
    for cell in SUITE_CELLS:
        assert table_row("\n".join(lines), cell) == [cell, "4", "221660", "0.030", "s", "4", "OPTIMAL", "0.0120"]
        assert f"{cell}: agree at 4 sites" in lines
    assert "miss:" not in result.stdout
    for cell in CELLS:
        assert f"{cell}: agree at 4 sites" in result.stdout


# z3 narrower and wider than CP-SAT, on a suite cell listed second and first
@pytest.mark.parametrize("cell, other", [("SUITE_B1", "SUITE_A1"), ("SUITE_A1", "SUITE_B1")])
@pytest.mark.parametrize("z3, cpsat, side", [(3, 4, "narrower"), (5, 4, "wider"), (4, 3, "wider"),
                                             (4, 5, "narrower")])
def test_suite_disagreement_is_a_listed_miss(tmp_path, cell, other, z3, cpsat, side):
    answers = {f"AGREEMENT_PIXGEN_{cell}": f"sites {z3}", f"AGREEMENT_CPSAT_{cell}": f"sites {cpsat}"}
    result = run_agreement(fake_build(tmp_path / "build"), suite=suite_folder(tmp_path / "suite"), answers=answers)
    assert result.returncode == 0, result.stderr
    lines = suite_lines(result.stdout)
    assert f"miss: {cell}: z3 {side} than CP-SAT ({z3} against {cpsat} sites)" in lines
    assert f"{other}: agree at 4 sites" in lines
    assert f"{cell}: agree" not in result.stdout
    shown = table_row("\n".join(lines), cell)
    assert (shown[1], shown[-3]) == (str(z3), str(cpsat))


@pytest.mark.parametrize("key, answer, message, status", [
    ("PIXGEN", "exit 3", "pixgen exited with 3", "OPTIMAL"),
    ("CPSAT", "stopped FEASIBLE", "cpsat_place.py exited with 1", "FEASIBLE"),
    ("CPSAT", "garbled", "cpsat_place.py printed a garbled result line", "-"),
])
def test_suite_failed_solve_is_a_listed_miss(tmp_path, key, answer, message, status):
    answers = {f"AGREEMENT_{key}_SUITE_B1": answer}
    result = run_agreement(fake_build(tmp_path / "build"), suite=suite_folder(tmp_path / "suite"), answers=answers)
    assert result.returncode == 0, result.stderr
    lines = suite_lines(result.stdout)
    assert any(line.startswith(f"miss: SUITE_B1: {message}") for line in lines), lines
    assert "SUITE_A1: agree at 4 sites" in lines
    assert "SUITE_B1: agree" not in result.stdout
    assert table_row("\n".join(lines), "SUITE_B1")[-2] == status
    assert result.stderr == ""


def test_suite_cells_skip_pixenum(tmp_path):
    answers = {f"AGREEMENT_PIXENUM_{cell}": "exit 3" for cell in SUITE_CELLS}
    result = run_agreement(fake_build(tmp_path / "build"), suite=suite_folder(tmp_path / "suite"), answers=answers)
    assert result.returncode == 0, result.stderr
    assert "pixenum" not in "\n".join(suite_lines(result.stdout)[2:])
    assert "miss:" not in result.stdout


def test_named_disagreement_fails_beside_a_suite(tmp_path):
    answers = {"AGREEMENT_PIXGEN_NAND2_X1": "sites 3"}
    result = run_agreement(fake_build(tmp_path / "build"), suite=suite_folder(tmp_path / "suite"), answers=answers)
    assert result.returncode == 1
    assert "NAND2_X1: z3 narrower than CP-SAT and pixenum (3 against 4 sites)" in result.stdout
    assert "SUITE_A1: agree at 4 sites" in result.stdout


def test_named_failure_fails_beside_a_suite(tmp_path):
    answers = {"AGREEMENT_PIXENUM_INV_X1": "exit 3"}
    result = run_agreement(fake_build(tmp_path / "build"), suite=suite_folder(tmp_path / "suite"), answers=answers)
    assert result.returncode == 1
    assert "INV_X1: pixenum exited with 3" in result.stderr


def test_missing_suite_fails(tmp_path):
    result = run_agreement(fake_build(tmp_path / "build"), suite=tmp_path / "none")
    assert result.returncode == 1
    assert f"suite folder {tmp_path / 'none'} is missing" in result.stderr
    assert "agree" not in result.stdout


@pytest.mark.parametrize("contents", [[], ["README"]])
def test_suite_without_cells_fails(tmp_path, contents):
    folder = tmp_path / "suite"
    folder.mkdir()
    for name in contents:
        (folder / name).write_text("not a cell\n")
    result = run_agreement(fake_build(tmp_path / "build"), suite=folder)
    assert result.returncode == 1
    assert f"suite folder {folder} holds no cell folders" in result.stderr
    assert "agree" not in result.stdout


@pytest.mark.parametrize("part", ["SUITE_B1.cdl", "SUITE_B1.cell.toml"])
def test_suite_cell_without_its_files_fails(tmp_path, part):
    folder = suite_folder(tmp_path / "suite")
    (folder / "SUITE_B1" / part).unlink()
    result = run_agreement(fake_build(tmp_path / "build"), suite=folder)
    assert result.returncode == 1
    assert f"suite cell SUITE_B1 has no {part}" in result.stderr


# SUITE CELL THAT IS ALSO NAMED
def named_and_suite(tmp_path, suite_title="* suite copy", device="MN0 Y A VSS VSS nmos", toml="[cell]\n"):
    named = tmp_path / "named" / "DUP_X1"
    named.mkdir(parents=True)
    (named / "DUP_X1.cdl").write_text("* named copy\n.SUBCKT DUP_X1 A Y\nMN0 Y A VSS VSS nmos\n.ENDS\n")
    (named / "DUP_X1.cell.toml").write_text("[cell]\n")
    suite = suite_folder(tmp_path / "suite")
    (suite / "DUP_X1").mkdir()
    (suite / "DUP_X1" / "DUP_X1.cdl").write_text(f"{suite_title}\n.SUBCKT DUP_X1 A Y\n{device}\n.ENDS\n")
    (suite / "DUP_X1" / "DUP_X1.cell.toml").write_text(toml)
    return named, suite


def solved_paths(calls, option):
    return [line.split()[1] for line in calls.read_text().splitlines() if line.split()[0] == option]


def test_named_cell_in_the_suite_is_solved_once(tmp_path):
    named, suite = named_and_suite(tmp_path)
    calls = tmp_path / "calls"
    result = run_agreement(fake_build(tmp_path / "build"), cells=[named], suite=suite,
                           answers={"AGREEMENT_CALLS": str(calls)})
    assert result.returncode == 0, result.stderr
    for option in ("--minimum", "--dump-problem"):
        assert solved_paths(calls, option) == [str(named), *(str(suite / cell) for cell in SUITE_CELLS)]
    lines = suite_lines(result.stdout)
    assert lines[1] == f"suite {suite}: 3 cells, z3 and CP-SAT"
    assert table_row("\n".join(lines), "DUP_X1") == ["DUP_X1", "4", "221660", "0.030", "s", "4", "OPTIMAL", "0.0120"]
    assert f"DUP_X1: figures of {named} above, the same cell source and netlist" in lines
    assert "DUP_X1: agree at 4 sites" in lines
    assert result.stdout.count("DUP_X1: agree at 4 sites") == 2


# One changed device line, a changed cell source, or a first line that pixgen reads, and the suite cell is
# solved on its own.
@pytest.mark.parametrize("change", [{"device": "MN0 Y A VSS VSS nmos w=1u"}, {"toml": "[cell]\nkind = \"logic\"\n"},
                                    {"suite_title": "MN9 Y A VDD VDD pmos"}, {"suite_title": "*.PININFO A:I Y:O"}])
def test_suite_cell_unlike_the_named_one_is_solved_again(tmp_path, change):
    named, suite = named_and_suite(tmp_path, **change)
    calls = tmp_path / "calls"
    result = run_agreement(fake_build(tmp_path / "build"), cells=[named], suite=suite,
                           answers={"AGREEMENT_CALLS": str(calls)})
    assert result.returncode == 0, result.stderr
    assert solved_paths(calls, "--minimum") == [str(named), str(suite / "DUP_X1"),
                                                *(str(suite / cell) for cell in SUITE_CELLS)]
    assert "figures of" not in result.stdout


# The shared figures keep both comparisons, so a disagreement is named in both tables.
@pytest.mark.parametrize("z3, cpsat, side", [(3, 4, "narrower"), (5, 4, "wider")])
def test_shared_disagreement_fails_and_is_a_suite_miss(tmp_path, z3, cpsat, side):
    named, suite = named_and_suite(tmp_path)
    answers = {"AGREEMENT_PIXGEN_DUP_X1": f"sites {z3}", "AGREEMENT_CPSAT_DUP_X1": f"sites {cpsat}",
               "AGREEMENT_PIXENUM_DUP_X1": f"sites {cpsat}"}
    result = run_agreement(fake_build(tmp_path / "build"), cells=[named], suite=suite, answers=answers)
    assert result.returncode == 1
    assert f"DUP_X1: z3 {side} than CP-SAT and pixenum ({z3} against {cpsat} sites)" in result.stdout
    assert f"miss: DUP_X1: z3 {side} than CP-SAT ({z3} against {cpsat} sites)" in suite_lines(result.stdout)


def test_shared_failure_fails_and_is_a_suite_miss(tmp_path):
    named, suite = named_and_suite(tmp_path)
    answers = {"AGREEMENT_PIXGEN_DUP_X1": "exit 3", "AGREEMENT_PIXENUM_DUP_X1": "exit 4"}
    result = run_agreement(fake_build(tmp_path / "build"), cells=[named], suite=suite, answers=answers)
    assert result.returncode == 1
    assert "DUP_X1: pixgen exited with 3" in result.stderr and "DUP_X1: pixenum exited with 4" in result.stderr
    misses = [line for line in suite_lines(result.stdout) if line.startswith("miss: DUP_X1")]
    assert len(misses) == 1 and misses[0].startswith("miss: DUP_X1: pixgen exited with 3")
