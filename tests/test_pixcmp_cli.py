import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PIXCMP = Path(os.environ.get("PIXCMP", ROOT / "build" / "cmake" / "pixcmp"))
CASES = ROOT / "tests" / "cases" / "pixcmp"


def run_pixcmp(*arguments):
    if not PIXCMP.is_file():
        pytest.fail(f"{PIXCMP} is missing, build pixcmp first or set PIXCMP")
    return subprocess.run([str(PIXCMP), *[str(CASES / a) if a.endswith(".spice") else a for a in arguments]],
                          capture_output=True, text=True)


def test_cdl_matches_klayout_netlist():
    result = run_pixcmp("inv_cdl.spice", "inv_klayout.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[0] == "pixcmp: match (4 nets, 2 devices)"


@pytest.mark.parametrize("order", [("inv_klayout.spice", "inv_pmos_on_vss.spice"),
                                   ("inv_pmos_on_vss.spice", "inv_klayout.spice")])
def test_wrong_net_is_a_mismatch_both_ways(order):
    result = run_pixcmp(*order)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "pixcmp: mismatch"
    assert any(line.startswith("net VDD of A has no counterpart in B") for line in lines)
    assert any(line.startswith("net VSS of B has no counterpart in A") for line in lines)


@pytest.mark.parametrize("order", [("inv_cdl.spice", "inv_cut_short.spice"),
                                   ("inv_cut_short.spice", "inv_cdl.spice")])
def test_garbled_netlist_is_an_input_error(order):
    result = run_pixcmp(*order)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "pixcmp: " + str(CASES / "inv_cut_short.spice") + ":6: " in result.stderr
    assert "mismatch" not in result.stdout


def test_missing_file_is_an_input_error():
    result = run_pixcmp("inv_cdl.spice", "no_such.spice")
    assert result.returncode == 2
    assert "no_such.spice:0: no such file" in result.stderr


@pytest.mark.parametrize("arguments", [["inv_cdl.spice"], ["--tolerance", "-1e-6", "inv_cdl.spice", "inv_cdl.spice"],
                                       ["--max-guesses", "many", "inv_cdl.spice", "inv_cdl.spice"],
                                       ["--top-a", "NAND2_X1", "inv_cdl.spice", "inv_cdl.spice"]])
def test_bad_usage(arguments):
    assert run_pixcmp(*arguments).returncode == 2


def test_guess_limit():
    result = run_pixcmp("pair.spice", "pair_renamed.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("pixcmp: match (6 nets, 4 devices)")

    result = run_pixcmp("--max-guesses", "0", "pair.spice", "pair_renamed.spice")
    assert result.returncode == 3, result.stdout + result.stderr
    assert result.stderr.splitlines()[0] == "pixcmp: undecided after 0 guesses"
    assert result.stdout == ""
