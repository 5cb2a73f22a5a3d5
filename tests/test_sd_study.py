import importlib.util
import os
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "sd_study.py"
GDS = ROOT / "build" / "gds"
PIXCMP = Path(os.environ.get("PIXCMP", ROOT / "build" / "cmake" / "pixcmp"))

spec = importlib.util.spec_from_file_location("sd_study", SCRIPT)
sd_study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sd_study)

MATCH, MISMATCH, ERROR = sd_study.MATCH, sd_study.MISMATCH, sd_study.ERROR
SAID_MATCH = "INFO : Congratulations! Netlists match.\n"
SAID_MISMATCH = "ERROR : Netlists don't match\n"


def report(circuits=(True,), nets=(), errors=()):
    return {"circuits": list(circuits), "nets": list(nets), "errors": list(errors)}


# DECK VERDICT
def test_match_needs_report_and_log():
    assert sd_study.deck_verdict({}, report(), SAID_MATCH) == (MATCH, [], "")


def test_mismatch_names_the_nets():
    verdict = sd_study.deck_verdict({}, report([False], ["VDD", "VSS"]), SAID_MISMATCH)
    assert verdict[:2] == (MISMATCH, ["VDD", "VSS"])


def test_one_failing_circuit_of_two_is_a_mismatch_in_either_order():
    for circuits in ([True, False], [False, True]):
        assert sd_study.deck_verdict({}, report(circuits), SAID_MISMATCH)[0] == MISMATCH


def test_error_entry_in_a_matched_report_is_a_mismatch():
    # flag_missing_ports writes an error entry while the cross-reference still matches
    verdict = sd_study.deck_verdict({}, report([True], errors=["port Y missing"]), SAID_MISMATCH)
    assert verdict == (MISMATCH, [], "port Y missing")


@pytest.mark.parametrize("entry, data, log, detail", [
    ({"error": "'M' element must have four nodes"}, report(), SAID_MISMATCH, "four nodes"),
    ({}, None, SAID_MATCH, "missing or cannot be read"),
    ({}, report([]), SAID_MISMATCH, "no compared circuit"),
    ({}, report(), None, "log is missing"),
    ({}, report(), "nothing said\n", "no single verdict"),
    ({}, report(), SAID_MATCH + SAID_MISMATCH, "no single verdict"),
    ({}, report([False]), SAID_MATCH, "disagree"),
    ({}, report([True]), SAID_MISMATCH, "disagree"),
])
def test_unreadable_or_inconsistent_is_an_error(entry, data, log, detail):
    verdict, _, text = sd_study.deck_verdict(entry, data, log)
    assert verdict == ERROR and detail in text


def test_missing_and_garbled_reports_read_as_none(tmp_path):
    assert sd_study.read_report(tmp_path / "none.lvsdb") is None
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\n W(INV_X1\n")
    assert sd_study.read_report(garbled) is None


# PIXCMP VERDICT
def test_pixcmp_verdicts():
    assert sd_study.pixcmp_verdict(0, "pixcmp: match (4 nets, 2 devices)\n", "") == (MATCH, [], "")
    verdict = sd_study.pixcmp_verdict(1, "pixcmp: mismatch\nnet VSS of A has no counterpart in B (x)\n"
                                         "net VDD of B has no counterpart in A (y)\n", "")
    assert verdict == (MISMATCH, ["VDD", "VSS"], "")
    assert sd_study.pixcmp_verdict(2, "", "pixcmp: a.cdl:4: cut short\n") == (ERROR, [], "pixcmp: a.cdl:4: cut short")
    assert sd_study.pixcmp_verdict(3, "", "pixcmp: undecided after 5 guesses\n")[0] == ERROR


@pytest.mark.parametrize("code, stdout", [(0, "pixcmp: mismatch\n"), (1, "pixcmp: match (1 nets, 0 devices)\n"),
                                          (0, ""), (-11, ""), (4, "pixcmp: match\n")])
def test_pixcmp_output_that_does_not_fit_its_exit_code_is_an_error(code, stdout):
    assert sd_study.pixcmp_verdict(code, stdout, "")[0] == ERROR


# EXPECTATIONS
def test_caught_needs_both_nets():
    assert sd_study.caught(MISMATCH, ["A", "VDD", "VSS", "Y"], ["VDD", "VSS"])
    assert sd_study.caught(MISMATCH, ["vss", "vdd"], ["VDD", "VSS"])
    assert not sd_study.caught(MISMATCH, ["VDD", "Y"], ["VDD", "VSS"])
    assert not sd_study.caught(MISMATCH, ["VSS", "Y"], ["VDD", "VSS"])
    assert not sd_study.caught(MISMATCH, ["$3", "$4"], ["VDD", "VSS"])
    assert not sd_study.caught(ERROR, ["VDD", "VSS"], ["VDD", "VSS"])


def variant(expect, deck, own, nets=(), names=()):
    return {"file": "/x/INV_X1_sd0.cdl", "expect": expect, "deck": deck, "pixcmp": own, "deck_nets": list(nets),
            "names": list(names)}


@pytest.mark.parametrize("v, misses", [
    (variant(MATCH, MATCH, MATCH), 0),
    (variant(MATCH, MISMATCH, MISMATCH), 1),
    (variant(MATCH, MATCH, MISMATCH), 1),
    (variant(MISMATCH, MISMATCH, MATCH, ["VDD", "VSS"], ["VDD", "VSS"]), 1),
    (variant(MISMATCH, MISMATCH, MISMATCH, ["VDD", "VSS"], ["VDD", "VSS"]), 0),
    (variant(MISMATCH, MISMATCH, MISMATCH, ["$1", "$2"], ["VDD", "VSS"]), 1),
    (variant(MISMATCH, MATCH, MATCH), 1),
    (variant(ERROR, ERROR, ERROR), 0),
    (variant(ERROR, MISMATCH, MISMATCH), 1),
    (variant(ERROR, ERROR, MISMATCH), 1),
])
def test_judge(v, misses):
    assert len(sd_study.judge(v)) == misses


def test_listed_misses_do_not_fail_and_must_stay_true():
    missed = {**variant(MATCH, ERROR, ERROR), "misses": ["the kit's deck gave error"]}
    met = {**variant(MATCH, MATCH, MATCH), "misses": []}
    listed = {("INV_X1", "INV_X1_sd0"): "reason"}
    assert sd_study.failures([{"name": "INV_X1", "variants": [missed]}], listed) == []
    assert len(sd_study.failures([{"name": "INV_X1", "variants": [missed]}], {})) == 1
    assert "listed miss" in sd_study.failures([{"name": "INV_X1", "variants": [met]}], listed)[0]
    assert sd_study.failures([{"name": "INV_X1", "variants": [met]}], {}) == []


# LAYOUTS
def hand_cell(path, name, contact_between):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layer = {key: layout.layer(*sd_study.layers()[key]) for key in ("Activ", "GatPoly", "Cont", "pSD", "prBoundary")}
    top.shapes(layer["prBoundary"]).insert(db.Box(0, 0, 1440, 2940))
    for y0, y1 in ((300, 1020), (1600, 2660)):
        top.shapes(layer["Activ"]).insert(db.Box(100, y0, 1300, y1))
        for x in (400, 900):
            top.shapes(layer["GatPoly"]).insert(db.Box(x, y0 - 180, x + 130, y1 + 180))
    top.shapes(layer["pSD"]).insert(db.Box(0, 1300, 1440, 3020))
    if contact_between:
        top.shapes(layer["Cont"]).insert(db.Box(620, 500, 780, 660))
    layout.write(str(path))
    return path


def test_shared_diffusion_count(tmp_path):
    assert sd_study.shared_diffusions(hand_cell(tmp_path / "a.gds", "HAND", False), "HAND") == (1, 1)
    assert sd_study.shared_diffusions(hand_cell(tmp_path / "b.gds", "HAND", True), "HAND") == (0, 1)
    with pytest.raises(sd_study.StudyError, match="no cell OTHER"):
        sd_study.shared_diffusions(tmp_path / "a.gds", "OTHER")


def test_between_taps(tmp_path):
    for name in ("INV_X1", "TAP"):
        out = tmp_path / f"{name}.gds"
        sd_study.between_taps(GDS / f"{name}.gds", GDS / "TAP.gds", name, out)
        layout = db.Layout()
        layout.read(str(out))
        top = layout.top_cell()
        assert top.name == name and layout.cells() == 1
        tap = 960
        width = tap * 3 if name == "TAP" else tap * 2 + 1440
        assert top.bbox_per_layer(layout.layer(189, 4)) == db.Box(0, 0, width, 2940)
    with pytest.raises(sd_study.StudyError, match="missing"):
        sd_study.between_taps(tmp_path / "none.gds", GDS / "TAP.gds", "INV_X1", tmp_path / "x.gds")


# KIT DECK
def test_inverter_in_the_kit_deck(tmp_path):
    """One KLayout process on INV_X1 with the reference, a flipped variant, the PMOS-on-VSS variant and the garbled
    one: the verdicts come from the reports."""
    if shutil.which("klayout") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("klayout and PDK_ROOT are needed")
    case = sd_study.prepare("INV_X1", tmp_path / "INV_X1", GDS, ROOT / "build" / "cmake" / "pixgen")
    keep = {"INV_X1_sd0", "INV_X1_sd3", "INV_X1_pmos_source_on_vss", "INV_X1_garbled"}
    case["variants"] = [v for v in case["variants"] if Path(v["file"]).stem in keep]
    deck = Path(os.environ["PDK_ROOT"]) / sd_study.DECK
    sd_study.compare_case(case, deck, PIXCMP)
    found = {Path(v["file"]).stem: v for v in case["variants"]}
    assert {name: v["deck"] for name, v in found.items()} == {
        "INV_X1_sd0": MATCH, "INV_X1_sd3": MATCH, "INV_X1_pmos_source_on_vss": MISMATCH, "INV_X1_garbled": ERROR}
    assert {"VDD", "VSS"} <= set(found["INV_X1_pmos_source_on_vss"]["deck_nets"])
    assert "four nodes" in found["INV_X1_garbled"]["deck_detail"]
    assert all(not v["misses"] for v in found.values())


def test_direct_flow_gives_the_same_verdicts(tmp_path):
    """run_lvs.py extracting and comparing in one deck run, against the study's extraction once and compare from the
    netlist: the same verdicts and the same named nets. Its exit code is recorded and not used."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    script = Path(os.environ["PDK_ROOT"]) / sd_study.DECK.parent / "run_lvs.py"
    case = sd_study.prepare("INV_X1", tmp_path / "INV_X1", GDS, ROOT / "build" / "cmake" / "pixgen")
    keep = {"INV_X1_sd3", "INV_X1_pmos_source_on_vss"}
    case["variants"] = [v for v in case["variants"] if Path(v["file"]).stem in keep]
    sd_study.compare_case(case, Path(os.environ["PDK_ROOT"]) / sd_study.DECK, PIXCMP)
    codes = {}
    for v in case["variants"]:
        folder = tmp_path / Path(v["file"]).stem
        result = sd_study.run([sys.executable, script, f"--layout={case['layout']}", f"--netlist={v['file']}",
                               "--topcell=INV_X1", f"--run_dir={folder}"], "run_lvs.py")
        codes[Path(v["file"]).stem] = result.returncode
        log = folder / "INV_X1.log"
        direct = sd_study.deck_verdict({}, sd_study.read_report(folder / "INV_X1.lvsdb"),
                                       log.read_text() if log.is_file() else None)
        assert direct[:2] == (v["deck"], v["deck_nets"]), Path(v["file"]).stem
    # Measured on this kit: 0 for the mismatch as for the match, so the code tells neither apart
    assert codes == {"INV_X1_sd3": 0, "INV_X1_pmos_source_on_vss": 0}
