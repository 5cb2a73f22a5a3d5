import os
from pathlib import Path

import pytest

from char import liberty_read

SMALL = Path(__file__).resolve().parent / "cases" / "char" / "small.lib"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def kit_liberty():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT_LIBERTY
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def read_tables(group):
    for child in group.groups:
        if "values" in child.complex:
            liberty_read.table(child)
        read_tables(child)


def line_of(text, needle):
    return text.count("\n", 0, text.index(needle)) + 1


# KIT LIBERTY
def test_kit_liberty():
    library = liberty_read.read(kit_liberty())
    inverter = liberty_read.cell(library, "sg13g2_inv_1")
    rise = inverter.find("pin", "Y").find("timing").find("cell_rise")
    assert liberty_read.table(rise)[2][2][2] == 0.211237
    assert float(inverter.find("pin", "A").attributes["capacitance"]) == 0.00286745


# SMALL LIBERTY
def test_small_library():
    library = liberty_read.read(SMALL)
    assert library.args == ["pixcount_tt"]
    assert library.attributes["time_unit"] == "1ns"
    assert library.complex["capacitive_load_unit"] == [["1", "pf"]]

    inverter = liberty_read.cell(library, "INV_X1")
    assert [group.attributes["when"] for group in inverter.find_all("leakage_power")] == ["A", "!A"]
    index_1, index_2, rows = liberty_read.table(inverter.find("pin", "Y").find("timing")
                                                .find("cell_fall"))
    assert (len(index_1), len(index_2), rows[2][2]) == (7, 7, 0.188428)


def test_indices_from_template():
    library = liberty_read.read(SMALL)
    timing = liberty_read.cell(library, "NAND2_X1").find("pin", "Y").find_all("timing")[0]
    index_1, index_2, rows = liberty_read.table(timing.find("cell_rise"))
    assert index_1 == [0.0186, 0.174, 0.6408]
    assert index_2 == [0.001, 0.039, 0.108]
    assert rows[2] == [0.1503, 0.2296, 0.30124]


def test_define():
    library = liberty_read.parse('library (x) {\n  define (drive, cell, "integer");\n}\n')
    assert library.complex["define"] == [["drive", "cell", "integer"]]


def test_missing_cell():
    with pytest.raises(liberty_read.LibertyError, match=r"has no cell \(BUF_X1\)"):
        liberty_read.cell(liberty_read.read(SMALL), "BUF_X1")


def test_missing_file(tmp_path):
    with pytest.raises(liberty_read.LibertyError, match="cannot read"):
        liberty_read.read(tmp_path / "absent.lib")


# GARBLED INPUTS
ROW = '"0.076518, 0.167686, 0.231178, 0.336184, 0.512008, 0.805048, 1.29345"'
PIN_A = "      capacitance : 0.002;\n    }\n"


@pytest.mark.parametrize("old, new, at, message", [
    (PIN_A, PIN_A[:-6], "pin (Y)", r"pin \(Y\) cannot be inside pin \(A\)"),
    ("  cell (TAP) {", "  }\n  cell (TAP) {", "cell (TAP)", r"'cell' after the closing brace"),
    ("area : 4.2336;", "area : 4.2336", "area : 4.2336", r"missing ';' after attribute area"),
    (ROW, ROW.replace("0.231178", "0.23l178"), "0.23l178", r"garbled number '0.23l178'"),
    (ROW, ROW.replace(" 0.231178,", ""), "0.167686, 0.336184",
     r"row of values has 6 entries, the index needs 7"),
])
def test_garbled(old, new, at, message):
    text = SMALL.read_text()
    assert text.count(old) == 1
    garbled = text.replace(old, new)
    line = line_of(garbled, at)
    with pytest.raises(liberty_read.LibertyError, match=message) as caught:
        read_tables(liberty_read.parse(garbled, "garbled.lib"))
    assert (caught.value.source, caught.value.line) == ("garbled.lib", line)
    assert str(caught.value).startswith(f"garbled.lib:{line}: ")


def test_unclosed_library():
    text = SMALL.read_text().rstrip()[:-1]
    with pytest.raises(liberty_read.LibertyError, match=r"opened at line 2 is not closed"):
        liberty_read.parse(text)
