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


# The 3x3 tables of small.lib hold their specify delays in the last row and column, so the
# template is moved to put slew 0.174 and load 0.039 there.
GRID_3X3 = ('    index_1 ("0.0186, 0.174, 0.6408");\n    index_2 ("0.001, 0.039, 0.108");\n',
            '    index_1 ("0.0186, 0.0966, 0.174");\n    index_2 ("0.001, 0.0234, 0.039");\n')


@pytest.fixture(scope="module")
def shifted_library():
    text = SMALL.read_text()
    assert text.count(GRID_3X3[0]) == 1
    return liberty_read.parse(text.replace(*GRID_3X3))


def path_lines(block):
    return [line.strip() for line in block.splitlines() if "=>" in line]


GRID_LIBRARY = """library (pixcount_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (grid) {
    variable_1 : VARIABLE_1;
    variable_2 : VARIABLE_2;
    index_1 ("INDEX_1");
    index_2 ("INDEX_2");
  }
  cell (CELL) {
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


SLEWS = "0.0186, 0.0966, 0.174"
LOADS = "0.001, 0.0234, 0.039"
VARIABLES = ("input_net_transition", "total_output_net_capacitance")


def grid_text(index_1, index_2, cell="BUF_X1", variables=VARIABLES):
    """A one-cell library whose delay at row r and column c is r + c / 10."""
    rows, columns = (index.count(",") + 1 for index in (index_1, index_2))
    values = ", ".join('"' + ", ".join(f"{row + column / 10:g}" for column in range(columns)) + '"'
                       for row in range(rows))
    return (GRID_LIBRARY.replace("VARIABLE_1", variables[0]).replace("VARIABLE_2", variables[1])
            .replace("INDEX_1", index_1).replace("INDEX_2", index_2)
            .replace("CELL", cell).replace("VALUES", values))


def grid_library(*arguments, **options):
    return liberty_read.parse(grid_text(*arguments, **options))


# PATHS
@pytest.mark.parametrize("cell, expected", [
    ("INV_X1", ["(A => Y) = (0.231, 0.188);"]),
    ("NAND2_X1", ["(A => Y) = (0.301, 0.254);", "(B => Y) = (0.327, 0.262);"]),
    ("NOR2_X1", ["(B => Y) = (0.412, 0.198);", "(A => Y) = (0.389, 0.176);"]),
    ("AND2_X1", ["(A => X) = (0.348, 0.303);", "(B => X) = (0.348, 0.303);"]),
])
def test_paths(shifted_library, cell, expected):
    assert path_lines(specify.specify_block(shifted_library, cell)) == expected


def test_grid_limit():
    assert path_lines(specify.specify_block(grid_library(SLEWS, LOADS), "BUF_X1")) == \
        ["(A => Y) = (2.200, 2.200);"]
    for index_1, index_2, refused in (
            ("0.0186, 0.0966", LOADS,
             r"input_net_transition 0.174 is not an entry of index_1 \(0.0186, 0.0966\)"),
            (SLEWS, "0.001, 0.0234",
             r"total_output_net_capacitance 0.039 is not an entry of index_2 \(0.001, 0.0234\)")):
        with pytest.raises(liberty_read.LibertyError, match="cell BUF_X1, pin Y, cell_rise: " + refused):
            specify.specify_block(grid_library(index_1, index_2), "BUF_X1")


# POINT BY VALUE
@pytest.mark.parametrize("index_1, index_2, variables, expected", [
    ("0.0186, 0.05, 0.0966, 0.174, 0.3294", LOADS, VARIABLES, "(3.200, 3.200)"),
    (SLEWS, "0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648", VARIABLES, "(2.400, 2.400)"),
    ("0.001, 0.004, 0.01, 0.0234, 0.039", SLEWS, VARIABLES[::-1], "(4.200, 4.200)"),
])
def test_entry_by_value(index_1, index_2, variables, expected):
    block = specify.specify_block(grid_library(index_1, index_2, variables=variables), "BUF_X1")
    assert path_lines(block) == [f"(A => Y) = {expected};"]


def test_small_grid_middle_entry(library):
    assert path_lines(specify.specify_block(library, "NAND2_X1")) == \
        ["(A => Y) = (0.142, 0.120);", "(B => Y) = (0.149, 0.126);"]


@pytest.mark.parametrize("load, found", [
    ("0.0390000195", True),                       # 5e-7 off
    ("0.038999981", True),
    ("0.039000078", False),                       # 2e-6 off
    ("0.038999922", False),
])
def test_tolerance(load, found):
    library = grid_library(SLEWS, f"0.001, 0.0234, {load}")
    if found:
        assert path_lines(specify.specify_block(library, "BUF_X1")) == ["(A => Y) = (2.200, 2.200);"]
    else:
        refused = rf"total_output_net_capacitance 0.039 is not an entry of index_2 \(0.001, 0.0234, {load}\)"
        with pytest.raises(liberty_read.LibertyError, match=refused):
            specify.specify_block(library, "BUF_X1")


def test_drive_scales_the_load():
    loads = "0.002, 0.0234, 0.039, 0.0468, 0.078"
    assert path_lines(specify.specify_block(grid_library(SLEWS, loads, "BUF_X2"), "BUF_X2")) == \
        ["(A => Y) = (2.400, 2.400);"]
    assert path_lines(specify.specify_block(grid_library(SLEWS, loads), "BUF_X1")) == \
        ["(A => Y) = (2.200, 2.200);"]
    refused = r"cell BUF_X2, pin Y, cell_rise: total_output_net_capacitance 0.078 is not an entry"
    with pytest.raises(liberty_read.LibertyError, match=refused):
        specify.specify_block(grid_library(SLEWS, LOADS, "BUF_X2"), "BUF_X2")


@pytest.mark.parametrize("cell", ["BUF", "BUF_X0", "BUF_XL"])
def test_drive_refused(cell):
    with pytest.raises(liberty_read.LibertyError, match=rf"cell {cell}: the name must end in _X<drive>"):
        specify.specify_block(grid_library(SLEWS, LOADS, cell), cell)


def test_repeated_entry():
    with pytest.raises(liberty_read.LibertyError,
                       match=r"input_net_transition 0.174 matches 2 entries of index_1"):
        specify.specify_block(grid_library("0.0186, 0.174, 0.1740001", LOADS), "BUF_X1")


@pytest.mark.parametrize("old, new, message", [
    ('index_2 ("0.001, 0.0234, 0.039");', "", r"index_2 is given neither here nor in template grid"),
    ("0.0966, 0.174", "0.0966, 0.17q4", r"garbled number '0.17q4'"),
    ("variable_1 : input_net_transition;", "variable_1 : related_pin_transition;",
     r"template grid must run over input_net_transition and total_output_net_capacitance"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);",
     r"capacitive_load_unit must be \(1,pf\), found \(1,ff\)"),
    ("capacitive_load_unit (1,pf);", "", r"capacitive_load_unit must be \(1,pf\), found none"),
])
def test_grid_refused(old, new, message):
    text = grid_text(SLEWS, LOADS)
    assert text.count(old) == 1
    with pytest.raises(liberty_read.LibertyError, match=message):
        specify.specify_block(liberty_read.parse(text.replace(old, new)), "BUF_X1")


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


def test_rewrite_old_header(library):
    original = INVERTER.read_text()
    block = specify.specify_block(library, "INV_X1")
    old_header = ("  // SPECIFY BLOCK\n"
                  "  // Written by char/specify.py from the tt Liberty (cell_rise and cell_fall at "
                  "slew index 2, load index 2).\n")
    old = original.replace("  not (Y, A);\nendmodule",
                           "  not (Y, A);\n\n" + old_header + "  specify\n"
                           "    (A => Y) = (0.500, 0.500);\n  endspecify\nendmodule")
    assert old_header not in block
    rewritten = specify.rewrite(old, block)
    assert rewritten == specify.rewrite(original, block)
    assert rewritten.count(specify.TITLE) == 1
    assert len(re.findall(r"^\s*specify$", rewritten, re.MULTILINE)) == 1
    assert "slew index 2" not in rewritten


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
