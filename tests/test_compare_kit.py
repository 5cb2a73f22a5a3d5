import re
import subprocess
import sys
from pathlib import Path

import pytest

from char import compare_kit, liberty_read

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "char" / "compare_kit.py"
SMALL = ROOT / "tests" / "cases" / "char" / "small.lib"


INVERTER = ("--cell", "INV_X1", "--kit-cell", "sg13g2_inv_1", "--output", "Y", "--input", "A")

DENSE = """library (pixcount_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (dense) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("SLEWS");
    index_2 ("LOADS");
  }
  cell (INV_X1) {
    area : 4.2336;
    cell_leakage_power : 50;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (dense) { values (VALUES); }
        cell_fall (dense) { values (VALUES); }
        rise_transition (dense) { values (VALUES); }
        fall_transition (dense) { values (VALUES); }
      }
    }
  }
}
"""


def dense_library(slews, loads):
    """One inverter whose tables hold r + c / 10 ns at row r and column c."""
    rows, columns = (index.count(",") + 1 for index in (slews, loads))
    values = ", ".join('"' + ", ".join(f"{row + column / 10:g}" for column in range(columns)) + '"'
                       for row in range(rows))
    return DENSE.replace("SLEWS", slews).replace("LOADS", loads).replace("VALUES", values)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT)


def rows_of(output):
    return {line.split("|")[1].strip(): line.split("|")[2:5] for line in output.splitlines()[2:] if line}


def test_kit_column_holds_the_kit_entry_at_the_verilog_point():
    result = run("--cell", "INV_X1", "--kit-cell", "sg13g2_inv_1", "--output", "Y", "--input", "A",
                 "--corners", "tt")
    assert result.returncode == 0, result.stderr
    rows = {line.split("|")[1].strip(): line.split("|")[2:5] for line in result.stdout.splitlines()[2:] if line}
    # sg13g2_inv_1 at slew 0.174 ns and load 0.039 pF: cell_rise 0.211237, cell_fall 0.196172
    assert float(rows["rise delay (ps)"][1]) == pytest.approx(211.2)
    assert float(rows["fall delay (ps)"][1]) == pytest.approx(196.2)
    assert "slew 174 ps, load 39 fF" in result.stdout


def test_other_point():
    result = run(*INVERTER, "--corners", "tt", "--slew", "0.0966", "--load", "0.0234")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("| tt, slew 96.6 ps, load 23.4 fF |")
    # sg13g2_inv_1 at slew 0.0966 ns and load 0.0234 pF: cell_rise 0.127379, cell_fall 0.11785
    rows = rows_of(result.stdout)
    assert float(rows["rise delay (ps)"][1]) == pytest.approx(127.4)
    assert float(rows["fall delay (ps)"][1]) == pytest.approx(117.8)


def test_denser_index(tmp_path):
    dense = dense_library("0.0186, 0.05, 0.0966, 0.174", "0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648")
    (tmp_path / "pixcount_tt.lib").write_text(dense)
    result = run(*INVERTER, "--corners", "tt", "--lib-dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "slew 174 ps, load 39 fF" in result.stdout
    rows = rows_of(result.stdout)
    for label in ("rise delay (ps)", "fall delay (ps)", "rise slew (ps)", "fall slew (ps)"):
        assert float(rows[label][0]) == 3400
    assert float(rows["rise delay (ps)"][1]) == pytest.approx(211.2)


@pytest.mark.parametrize("slews, loads, options, message", [
    ("0.0186, 0.0966, 0.3294", "0.001, 0.0234, 0.039", (),
     r"cell INV_X1, pin Y, cell_rise: input_net_transition 0.174 is not an entry of index_1"),
    ("0.0186, 0.0966, 0.174", "0.001, 0.0234, 0.0390001", (),
     r"cell INV_X1, pin Y, cell_rise: total_output_net_capacitance 0.039 is not an entry of index_2"),
    ("0.0186, 0.0966, 0.174", "0.001, 0.004, 0.039", ("--load", "0.004"),
     r"cell sg13g2_inv_1, pin Y, cell_rise: total_output_net_capacitance 0.004 is not an entry"),
    ("0.0186, 0.0966, 0.174", "0.001, 0.0234, 0.039", ("--slew", "0.1741"),
     r"cell INV_X1, pin Y, cell_rise: input_net_transition 0.1741 is not an entry"),
    ("0.0186, 0.0966, 0.17q4", "0.001, 0.0234, 0.039", (), r"garbled number '0.17q4'"),
])
def test_missing_entry_fails(tmp_path, slews, loads, options, message):
    (tmp_path / "pixcount_tt.lib").write_text(dense_library(slews, loads))
    result = run(*INVERTER, "--corners", "tt", "--lib-dir", str(tmp_path), *options)
    assert result.returncode == 1
    assert re.search(message, result.stderr), result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("options, message", [
    (("--load", "0.039pF"), r"argument --load: invalid float value"),
    (("--slew",), r"argument --slew: expected one argument"),
    (("--lib-dir", "absent"), r"pixcount_tt\.lib: cannot read the Liberty file"),
])
def test_bad_option_fails(options, message):
    result = run(*INVERTER, "--corners", "tt", *options)
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert result.stdout == ""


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
