import os
import re
import subprocess
from pathlib import Path

import pytest

from char import liberty_read

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "pixcount_tt.lib"
NETLIST = ROOT / "build" / "extracted" / "INV_X1.spice"
VDD = 1.2

# Second simulation: single edges from a DC start, timed by ngspice's own .meas
DELAY_TOLERANCE = 0.02
# Small-signal capacitance integrated over a DC sweep of the input, against charge over swing
CAPACITANCE_TOLERANCE = 0.03
SWEEP_POINTS = 121


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        pytest.fail(f"no ngspice models under {folder}")
    return folder


def inverter():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing (make extract)")
    return liberty_read.cell(liberty_read.read(LIBERTY), "INV_X1")


def run_deck(folder, body):
    models = kit_models()
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {models / 'osdi' / 'psp103.osdi'}\n")
    deck = (f"INV_X1 second simulation\n.lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt\n.temp 25\n"
            f".include {NETLIST}\nXDUT A Y VDD VSS INV_X1\nVDD VDD 0 {VDD}\nVSS VSS 0 0\n{body}.end\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def measured(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    assert match, f"ngspice printed no {name}"
    return float(match.group(1))


def single_edge_delay(folder, slew_ns, load_pf, input_rising):
    ramp = slew_ns / 0.6
    low, high = (0, VDD) if input_rising else (VDD, 0)
    edge_in = "RISE" if input_rising else "FALL"
    edge_out = "FALL" if input_rising else "RISE"
    stop = 0.1 + ramp + 0.5 + 40 * load_pf
    body = (f"VA A 0 pwl(0 {low} 0.1n {low} {0.1 + ramp}n {high})\nCL Y 0 {load_pf}p\n"
            f".tran 0.1p {stop}n 0 1p\n"
            f".meas tran delay TRIG v(a) VAL={VDD / 2} {edge_in}=1 TARG v(y) VAL={VDD / 2} {edge_out}=1\n")
    return measured(run_deck(folder, body), "delay") * 1e9


def test_delay_agrees_with_single_edge_meas(tmp_path):
    timing = inverter().find("pin", "Y").find("timing")
    slews, loads, rise = liberty_read.table(timing.find("cell_rise"))
    _, _, fall = liberty_read.table(timing.find("cell_fall"))

    # Take the grid point where the two edges differ most, so that swapped edges cannot pass
    i, j = max(((i, j) for i in range(len(slews)) for j in range(len(loads))),
               key=lambda p: abs(rise[p[0]][p[1]] - fall[p[0]][p[1]]) / (rise[p[0]][p[1]] + fall[p[0]][p[1]]))
    assert abs(rise[i][j] - fall[i][j]) > 2 * DELAY_TOLERANCE * max(rise[i][j], fall[i][j])

    output_rise = single_edge_delay(tmp_path, slews[i], loads[j], input_rising=False)
    output_fall = single_edge_delay(tmp_path, slews[i], loads[j], input_rising=True)
    assert output_rise == pytest.approx(rise[i][j], rel=DELAY_TOLERANCE)
    assert output_fall == pytest.approx(fall[i][j], rel=DELAY_TOLERANCE)


def test_capacitance_agrees_with_small_signal_sweep(tmp_path):
    pin = inverter().find("pin", "A")
    liberty = float(pin.attributes["capacitance"]) * 1e-12

    volts = [VDD * k / (SWEEP_POINTS - 1) for k in range(SWEEP_POINTS)]
    body = "VA A 0 DC 0 AC 1\nCL Y 0 1f\n.control\n"
    for k, level in enumerate(volts):
        body += (f"alter va dc = {level}\nac lin 1 1e6 1e6\n"
                 f"let c{k} = -imag(i(va)) / (2 * pi * 1e6)\nprint c{k}\ndestroy all\n")
    body += "quit\n.endc\n"
    log = run_deck(tmp_path, body)
    small_signal = [measured(log, f"c{k}") for k in range(SWEEP_POINTS)]
    charge = sum((a + b) / 2 * (v1 - v0) for a, b, v0, v1 in zip(small_signal, small_signal[1:], volts, volts[1:]))
    assert charge / VDD == pytest.approx(liberty, rel=CAPACITANCE_TOLERANCE)


# NAND2_X1 INPUT POWER WITH Y HELD
NAND2_NETLIST = ROOT / "build" / "extracted" / "NAND2_X1.spice"
POWER_SLEW_NS = 0.174                             # slew of the compared entry
POWER_WINDOW_NS = 3.0
# After A rises, n1 charges through MN0 in weak inversion for many ns, so the energy of the rise depends on the
# window. The characteriser's windows at this slew run from 0.8 ns to 13 ns, and its greatest is that of the longest.
POWER_TOLERANCE = 0.03


def own_energy(folder, slew_ns, input_rising):
    """Energy that VDD gives for one edge of A with B low, beyond leakage, from a DC start, in pJ."""
    if not NAND2_NETLIST.is_file():
        pytest.fail(f"{NAND2_NETLIST} is missing (make extract)")
    models = kit_models()
    low, high = (0, VDD) if input_rising else (VDD, 0)
    ramp = slew_ns / 0.6
    deck = (f"NAND2_X1 second simulation of input power\n.lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt\n"
            f".temp 25\n.include {NAND2_NETLIST}\nXDUT A B Y VDD VSS NAND2_X1\nVDD VDD 0 {VDD}\nVSS VSS 0 0\n"
            f"VB B 0 0\nVA A 0 pwl(0 {low} 0.1n {low} {0.1 + ramp}n {high})\nCL Y 0 1f\n"
            f".control\nalter va dc = {high}\nop\nlet held = i(vdd)\nprint held\ndestroy all\n"
            f"tran 0.1p {POWER_WINDOW_NS}n 0 1p\n"
            f"meas tran drawn INTEG i(vdd) FROM=0 TO={POWER_WINDOW_NS}n\nquit\n.endc\n.end\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {models / 'osdi' / 'psp103.osdi'}\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    charge = measured(result.stdout, "drawn") - measured(result.stdout, "held") * POWER_WINDOW_NS * 1e-9
    return -VDD * charge * 1e12


def test_input_power_agrees_with_single_edges(tmp_path):
    cell = liberty_read.cell(liberty_read.read(LIBERTY), "NAND2_X1")
    groups = [group for group in cell.find("pin", "A").find_all("internal_power")
              if group.attributes.get("when") == "!B"]
    assert len(groups) == 1
    slews, _, rise = liberty_read.table(groups[0].find("rise_power"))
    _, _, fall = liberty_read.table(groups[0].find("fall_power"))
    entry = slews.index(POWER_SLEW_NS)
    rise, fall = rise[0][entry], fall[0][entry]
    assert abs(rise - fall) > 2 * POWER_TOLERANCE * max(abs(rise), abs(fall))

    assert own_energy(tmp_path, POWER_SLEW_NS, input_rising=True) == pytest.approx(rise, rel=POWER_TOLERANCE)
    assert own_energy(tmp_path, POWER_SLEW_NS, input_rising=False) == pytest.approx(fall, rel=POWER_TOLERANCE)
