import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "tests" / "cases" / "sd_variants" / "generate.py"

spec = importlib.util.spec_from_file_location("generate", GENERATOR)
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)


def devices(path):
    return [line.split()[:5] for line in Path(path).read_text().splitlines() if line.startswith("M")]


def run(*args):
    return subprocess.run([sys.executable, str(GENERATOR), *map(str, args)], capture_output=True, text=True)


# COUNTS
@pytest.mark.parametrize("cell, orientations, failing", [("INV_X1", 4, 1), ("NAND2_X1", 16, 1), ("TAP", 1, 0)])
def test_counts(tmp_path, cell, orientations, failing):
    manifest = generate.generate(ROOT / "cells" / cell / f"{cell}.cdl", tmp_path)
    kinds = [v["expect"] for v in manifest["variants"]]
    assert kinds.count("match") == orientations
    assert kinds.count("mismatch") == failing
    assert len(list(tmp_path.glob("*.cdl"))) == orientations + failing
    assert json.loads((tmp_path / "manifest.json").read_text()) == manifest


def test_every_orientation_once(tmp_path):
    generate.generate(ROOT / "cells" / "NAND2_X1" / "NAND2_X1.cdl", tmp_path)
    seen = {tuple(map(tuple, devices(path))) for path in tmp_path.glob("NAND2_X1_sd*.cdl")}
    assert len(seen) == 16
    for variant in seen:
        for name, drain, gate, source, bulk in variant:
            assert {drain, source} <= {"Y", "n1", "VSS", "VDD"} and gate in {"A", "B"}


def test_reference_is_the_netlist_as_written(tmp_path):
    cell = ROOT / "cells" / "NAND2_X1" / "NAND2_X1.cdl"
    generate.generate(cell, tmp_path)
    assert devices(tmp_path / "NAND2_X1_sd00.cdl") == devices(cell)


def test_bit_flips_the_device_in_file_order(tmp_path):
    generate.generate(ROOT / "cells" / "NAND2_X1" / "NAND2_X1.cdl", tmp_path)
    # index 5 is bits 0 and 2, so MN0 and MP0
    found = {d[0]: d for d in devices(tmp_path / "NAND2_X1_sd05.cdl")}
    assert found["MN0"][1:4] == ["n1", "A", "Y"]
    assert found["MN1"][1:4] == ["n1", "B", "VSS"]
    assert found["MP0"][1:4] == ["VDD", "A", "Y"]
    assert found["MP1"][1:4] == ["Y", "B", "VDD"]


def test_parameters_and_comments_are_kept(tmp_path):
    cell = ROOT / "cells" / "INV_X1" / "INV_X1.cdl"
    generate.generate(cell, tmp_path)
    text = (tmp_path / "INV_X1_sd3.cdl").read_text()
    assert "MP0 VDD A Y VDD sg13_lv_pmos w=1.06u l=0.13u ng=1" in text
    assert "*.PININFO A:I Y:O VDD:B VSS:B" in text
    assert text.splitlines()[0] == Path(cell).read_text().splitlines()[0]


# FAILING VARIANT
def test_pmos_source_moves_to_ground(tmp_path):
    manifest = generate.generate(ROOT / "cells" / "NAND2_X1" / "NAND2_X1.cdl", tmp_path)
    failing = [v for v in manifest["variants"] if v["expect"] == "mismatch"]
    assert failing == [{"file": "NAND2_X1_pmos_source_on_vss.cdl", "device": "MP0", "expect": "mismatch",
                        "source_net": "VDD", "moved_to": "VSS"}]
    found = {d[0]: d for d in devices(tmp_path / failing[0]["file"])}
    assert found["MP0"] == ["MP0", "Y", "A", "VSS", "VDD"]
    assert found["MP1"] == ["MP1", "Y", "B", "VDD", "VDD"]
    assert found["MN0"] == ["MN0", "Y", "A", "n1", "VSS"]


def test_first_pmos_with_its_source_on_power(tmp_path):
    cell = tmp_path / "X.cdl"
    cell.write_text(".SUBCKT X A Y VDD VSS\n"
                    "MP0 VDD A Y VDD sg13_lv_pmos w=1u l=0.13u\n"
                    "MP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                    ".ENDS\n")
    manifest = generate.generate(cell, tmp_path / "out")
    assert [v["device"] for v in manifest["variants"] if v["expect"] == "mismatch"] == ["MP1"]


def test_no_failing_variant_without_a_pmos_on_power(tmp_path):
    cell = tmp_path / "N.cdl"
    cell.write_text(".SUBCKT N A Y VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    manifest = generate.generate(cell, tmp_path / "out")
    assert [v["expect"] for v in manifest["variants"]] == ["match", "match"]


# BAD INPUT
@pytest.mark.parametrize("body, message", [
    ("MN0 Y A\n", "needs drain, gate, source, bulk and model"),
    ("MN0 Y A VSS w=1u l=0.13u\n", "needs drain, gate, source, bulk and model"),
    ("XI0 Y A VSS INV\n", "is not a MOS device"),
    ("R0 Y A 1k\n", "is not a MOS device"),
])
def test_garbled_device_lines_fail(tmp_path, body, message):
    cell = tmp_path / "G.cdl"
    cell.write_text(".SUBCKT G A Y VSS\n" + body + ".ENDS\n")
    with pytest.raises(generate.VariantError, match=message):
        generate.generate(cell, tmp_path / "out")


@pytest.mark.parametrize("text, message", [
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "outside the .SUBCKT"),
    (".SUBCKT G A Y VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "has no .ENDS"),
    (".SUBCKT G A\n.ENDS\n.SUBCKT H A\n.ENDS\n", "a second .SUBCKT"),
    ("* nothing\n", "no .SUBCKT"),
])
def test_garbled_structure_fails(tmp_path, text, message):
    cell = tmp_path / "G.cdl"
    cell.write_text(text)
    with pytest.raises(generate.VariantError, match=message):
        generate.generate(cell, tmp_path / "out")


def test_command_line_exit_codes(tmp_path):
    good = run(ROOT / "cells" / "INV_X1" / "INV_X1.cdl", "--out", tmp_path / "good")
    assert good.returncode == 0, good.stderr
    assert good.stdout.strip() == "INV_X1: S/D variants 4, PMOS source on VSS 1"
    missing = run(tmp_path / "none.cdl", "--out", tmp_path / "missing")
    assert missing.returncode == 2 and "none.cdl" in missing.stderr
    garbled = run(ROOT / "tests" / "cases" / "sd_variants" / "INV_X1_garbled.cdl", "--out", tmp_path / "garbled")
    assert garbled.returncode == 2 and ":4: device MN0" in garbled.stderr
