import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from char import liberty_read, specify

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
SMALL = CASES / "small.lib"
INVERTER = CASES / "INV_X1.v"
SPECIFY = ROOT / "char" / "specify.py"


@pytest.fixture(scope="module")
def library():
    return liberty_read.read(SMALL)


def path_lines(block):
    return [line.strip() for line in block.splitlines() if "=>" in line]


GRID_LIBRARY = """library (pixcount_tt) {
  time_unit : "1ns";
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("INDEX_1");
    index_2 ("INDEX_2");
  }
  cell (BUF_X1) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (grid) { values (VALUES); }
        cell_fall (grid) { values (VALUES); }
      }
    }
  }
}
"""


def sized_library(rows, columns):
    index_1 = ", ".join(f"{0.02 * (row + 1):g}" for row in range(rows))
    index_2 = ", ".join(f"{0.01 * (column + 1):g}" for column in range(columns))
    values = ", ".join('"' + ", ".join(f"{row + column / 10:g}" for column in range(columns)) + '"'
                       for row in range(rows))
    return liberty_read.parse(GRID_LIBRARY.replace("INDEX_1", index_1).replace("INDEX_2", index_2)
                              .replace("VALUES", values))


# PATHS
@pytest.mark.parametrize("cell, expected", [
    ("INV_X1", ["(A => Y) = (0.231, 0.188);"]),
    ("NAND2_X1", ["(A => Y) = (0.301, 0.254);", "(B => Y) = (0.327, 0.262);"]),
    ("NOR2_X1", ["(B => Y) = (0.412, 0.198);", "(A => Y) = (0.389, 0.176);"]),
    ("AND2_X1", ["(A => X) = (0.348, 0.303);", "(B => X) = (0.348, 0.303);"]),
])
def test_paths(library, cell, expected):
    assert path_lines(specify.specify_block(library, cell)) == expected


def test_grid_limit():
    assert path_lines(specify.specify_block(sized_library(3, 3), "BUF_X1")) == \
        ["(A => Y) = (2.200, 2.200);"]
    for rows, columns in ((2, 3), (3, 2)):
        refused = f"is {rows} x {columns}, so index 2, 2 is outside it"
        with pytest.raises(liberty_read.LibertyError, match=refused):
            specify.specify_block(sized_library(rows, columns), "BUF_X1")


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : combinational;", "timing_type : rising_edge;",
     r"cell INV_X1, pin Y: timing_type rising_edge is not supported"),
    ("cell_fall (delay_7x7)", "cell_fell (delay_7x7)", r"cell INV_X1, pin Y: no cell_fall tables"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', r"time_unit must be 1ns, found 1ps"),
    ("library (pixcount_tt)", "library (pixcount_ss)", r"library pixcount_ss is not the tt Liberty"),
])
def test_liberty_refused(old, new, message):
    text = SMALL.read_text().replace(old, new, 1)
    with pytest.raises(liberty_read.LibertyError, match=message):
        specify.specify_block(liberty_read.parse(text), "INV_X1")


@pytest.mark.parametrize("cell, message", [
    ("BUF_X1", r"has no cell \(BUF_X1\)"),
    ("TAP", r"cell TAP has no combinational arcs"),
])
def test_cell_refused(library, cell, message):
    with pytest.raises(liberty_read.LibertyError, match=message):
        specify.specify_block(library, cell)


# REWRITE
def test_rewrite(library):
    original = INVERTER.read_text()
    block = specify.specify_block(library, "INV_X1")
    inserted = specify.rewrite(original, block)
    assert inserted == original.replace("  not (Y, A);\nendmodule",
                                        "  not (Y, A);\n\n" + block + "endmodule")
    assert specify.rewrite(inserted, block) == inserted
    assert specify.rewrite(inserted.replace("0.231", "0.500"), block) == inserted


@pytest.mark.parametrize("edit, message", [
    (lambda text: text + "module INV_X2 (A, Y);\nendmodule\n", r"2 modules, at lines 4, 11"),
    (lambda text: "// no cell here\n", r"no module"),
    (lambda text: text.replace("endmodule\n", ""), r"exactly one endmodule line"),
])
def test_verilog_refused(library, edit, message):
    with pytest.raises(specify.VerilogError, match=message):
        specify.rewrite(edit(INVERTER.read_text()), specify.specify_block(library, "INV_X1"))


# COMMAND LINE
def run_specify(*arguments):
    return subprocess.run([sys.executable, str(SPECIFY), *map(str, arguments)],
                          capture_output=True, text=True)


def test_command_line(tmp_path, library):
    copy = tmp_path / "elsewhere" / "renamed.lib"
    copy.parent.mkdir()
    shutil.copy(SMALL, copy)
    expected = specify.rewrite(INVERTER.read_text(), specify.specify_block(library, "INV_X1"))

    for number, liberty in enumerate((SMALL, copy)):
        out = tmp_path / f"out{number}" / "INV_X1.v"
        result = run_specify("--lib", liberty, "--verilog", INVERTER, "--out", out,
                             "--cell", "INV_X1")
        assert result.returncode == 0, result.stderr
        assert out.read_text() == expected
        assert [path.name for path in out.parent.iterdir()] == ["INV_X1.v"]
        assert run_specify("--lib", liberty, "--verilog", out, "--out", out).returncode == 0
        assert out.read_text() == expected


@pytest.mark.parametrize("option, value, message", [
    ("--lib", "absent.lib", r"absent\.lib: cannot read the Liberty file"),
    ("--cell", "NAND2_X1", r"module INV_X1 is not cell NAND2_X1"),
    ("--verilog", "renamed.v", r"pins Y of the Liberty are not ports of module INV_X1"),
])
def test_command_line_refused(tmp_path, option, value, message):
    (tmp_path / "renamed.v").write_text(INVERTER.read_text().replace("Y", "Z"))
    arguments = {"--lib": SMALL, "--verilog": INVERTER, "--out": tmp_path / "out" / "INV_X1.v"}
    arguments[option] = tmp_path / value if option != "--cell" else value
    result = run_specify(*[item for pair in arguments.items() for item in pair])
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert not (tmp_path / "out").exists()
