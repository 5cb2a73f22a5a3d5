import subprocess
import sys
from pathlib import Path

import pytest

from char import compare_kit, liberty_read

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "char" / "compare_kit.py"
SMALL = ROOT / "tests" / "cases" / "char" / "small.lib"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT)


def test_kit_column_holds_the_kit_entry_at_the_verilog_point():
    result = run("--cell", "INV_X1", "--kit-cell", "sg13g2_inv_1", "--output", "Y", "--input", "A",
                 "--corners", "tt")
    assert result.returncode == 0, result.stderr
    rows = {line.split("|")[1].strip(): line.split("|")[2:5] for line in result.stdout.splitlines()[2:] if line}
    # sg13g2_inv_1 at slew 0.174 ns and load 0.039 pF: cell_rise 0.211237, cell_fall 0.196172
    assert float(rows["rise delay (ps)"][1]) == pytest.approx(211.2)
    assert float(rows["fall delay (ps)"][1]) == pytest.approx(196.2)
    assert "slew 174 ps, load 39 fF" in result.stdout


def test_different_grids_are_refused():
    small = compare_kit.figures(liberty_read.read(SMALL), "INV_X1", "Y", "A")
    kit = compare_kit.figures(liberty_read.read(compare_kit.kit_liberty("tt")), "sg13g2_inv_1", "Y", "A")
    different = dict(small, load_ff=small["load_ff"] + 1)
    with pytest.raises(ValueError):
        compare_kit.table(different, kit, "INV_X1", "sg13g2_inv_1", "tt")
    with pytest.raises(ValueError):
        compare_kit.table(kit, different, "sg13g2_inv_1", "INV_X1", "tt")


def test_missing_cell_arc_and_corner_fail():
    assert run("--cell", "NOPE_X1", "--kit-cell", "sg13g2_inv_1", "--output", "Y", "--input", "A").returncode == 1
    assert run("--cell", "INV_X1", "--kit-cell", "sg13g2_inv_1", "--output", "Y", "--input", "B").returncode == 1
    assert run("--cell", "INV_X1", "--kit-cell", "sg13g2_inv_1", "--output", "Y", "--input", "A",
               "--corners", "nokit").returncode == 1
