import numpy as np
import pytest

from char import measure

VDD = 1.2
NS = 1e-9
TIME = np.linspace(0.0, 3 * NS, 3001)


def ramp(start, end, low, high):
    return np.interp(TIME, [start * NS, end * NS], [low, high])


def waves(output):
    data = np.column_stack((TIME, ramp(1.0, 2.0, 0.0, VDD), output))
    return measure.Waves(["time", "v(a)", "v(y)"], data, "synthetic")


def edge(output, output_rising, input_rising=True):
    return measure.edge(waves(output), "A", "Y", input_rising, output_rising, 0.0, 3 * NS, VDD)


# DELAY AND SLEW
@pytest.mark.parametrize("output_rising, output", [(False, ramp(1.5, 2.5, VDD, 0.0)),
                                                   (True, ramp(1.5, 2.5, 0.0, VDD))])
def test_known_ramp(output_rising, output):
    delay, slew = edge(output, output_rising)
    assert delay == pytest.approx(0.5 * NS, abs=1e-15)
    assert slew == pytest.approx(0.6 * NS, abs=1e-15)


def test_senses_not_swapped():
    with pytest.raises(measure.MeasureError, match="rising crossing"):
        edge(ramp(1.5, 2.5, VDD, 0.0), output_rising=True)
    with pytest.raises(measure.MeasureError, match="falling crossing"):
        edge(ramp(1.5, 2.5, 0.0, VDD), output_rising=True, input_rising=False)


def test_last_crossing():
    pulse_twice = ramp(1.0, 1.25, 0.0, VDD) - ramp(1.5, 1.75, 0.0, VDD) + ramp(2.0, 2.25, 0.0, VDD)
    moment = measure.crossing(TIME, pulse_twice, 0.5 * VDD, True, 0.0, 3 * NS)
    assert moment == pytest.approx(2.125 * NS, abs=1e-15)


# THRESHOLDS
@pytest.mark.parametrize("share, passes", [(0.79, False), (0.81, True)])
def test_slew_high_threshold(share, passes):
    falling = ramp(1.5, 2.5, share * VDD, 0.0)
    rising = ramp(1.5, 2.5, 0.0, share * VDD)
    if passes:
        edge(falling, output_rising=False)
        measure.crossing(TIME, rising, 0.8 * VDD, True, 0.0, 3 * NS)
    else:
        with pytest.raises(measure.MeasureError, match="crossing of 0.96 V"):
            edge(falling, output_rising=False)
        with pytest.raises(measure.MeasureError, match="crossing of 0.96 V"):
            measure.crossing(TIME, rising, 0.8 * VDD, True, 0.0, 3 * NS)


@pytest.mark.parametrize("output_rising", [False, True])
@pytest.mark.parametrize("share, passes", [(0.009, True), (0.011, False)])
def test_settle_limit(output_rising, share, passes):
    if output_rising:
        output = ramp(1.5, 2.5, 0.0, (1 - share) * VDD)
    else:
        output = ramp(1.5, 2.5, VDD, share * VDD)
    if passes:
        edge(output, output_rising)
    else:
        with pytest.raises(measure.MeasureError, match="not within 1%"):
            edge(output, output_rising)


# WORST CASE
@pytest.mark.parametrize("candidates", [[("A", 0.12), ("!A", 0.31)], [("!A", 0.31), ("A", 0.12)]])
def test_worst_is_greatest(candidates):
    assert measure.worst(candidates) == ("!A", 0.31)


def test_worst_of_nothing():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# WRDATA FILES
GOOD = " time v(A) v(Y)\n 0 0 1.2\n 1e-12 0.6 0.6\n 2e-12 1.2 0\n"


def test_read_wrdata(tmp_path):
    path = tmp_path / "load0.txt"
    path.write_text(GOOD)
    read = measure.read_wrdata(path, ["v(A)", "v(Y)"])
    assert read.time.tolist() == [0.0, 1e-12, 2e-12]
    assert read["v(Y)"].tolist() == [1.2, 0.6, 0.0]


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("", "empty"),
    ("time v(a) v(z)\n0 0 1.2\n1e-12 0.6 0.6\n", "header"),
    ("time v(a) v(y)\n0 0 1.2\n1e-12 0.6\n2e-12 1.2 0\n", "2 fields"),
    ("time v(a) v(y)\n0 0 1.2\n1e-12 0.6 O.6\n", "not a number"),
    ("time v(a) v(y)\n0 0 1.2\n1e-12 nan 0.6\n", "not a finite number"),
    ("time v(a) v(y)\n0 0 1.2\n2e-12 0.6 0.6\n1e-12 1.2 0\n", "backwards"),
    ("time v(a) v(y)\n0 0 1.2\n", "fewer than two"),
], ids=["missing", "empty", "header", "short_row", "not_number", "nan", "backwards", "one_point"])
def test_bad_wrdata(tmp_path, text, message):
    path = tmp_path / "load0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(path, ["v(A)", "v(Y)"])


# INTEGRAL
def test_integral_constant():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    current = np.full(4, 2e-3)
    assert measure.integral(time, current, 0.5 * NS, 2.25 * NS) == pytest.approx(2e-3 * 1.75 * NS, rel=1e-12, abs=0)


def test_integral_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    assert measure.integral(time, time / NS, 0.5 * NS, 2.25 * NS) == pytest.approx(2.40625 * NS, rel=1e-12, abs=0)


# ngspice may stop a rounding error short, so the window may pass either end by 1e-6 of the run
SLACK = 1e-6 * 3 * NS


@pytest.mark.parametrize("start, end, passes", [
    (-0.5 * SLACK, 1 * NS, True),
    (-2 * SLACK, 1 * NS, False),
    (1 * NS, 3 * NS + 0.5 * SLACK, True),
    (1 * NS, 3 * NS + 2 * SLACK, False),
    (4 * NS, 5 * NS, False),
    (2 * NS, 2 * NS, False),
])
def test_integral_window(start, end, passes):
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    current = np.full(4, 2e-3)
    if passes:
        inside = min(end, 3 * NS) - max(start, 0.0)
        assert measure.integral(time, current, start, end) == pytest.approx(2e-3 * inside, rel=1e-12, abs=0)
    else:
        with pytest.raises(measure.MeasureError):
            measure.integral(time, current, start, end)


# STEADY OUTPUT
def steady(output, rail, start=0.0, end=3 * NS):
    return measure.steady(waves(output), "Y", rail, start, end, VDD)


def pulse(rail, depth):
    """A glitch away from the rail that peaks at 1.5 ns and is gone by 2 ns."""
    away = np.interp(TIME, [1.0 * NS, 1.5 * NS, 2.0 * NS], [0.0, depth * VDD, 0.0])
    return rail - away if rail else away


@pytest.mark.parametrize("rail", [VDD, 0.0])
@pytest.mark.parametrize("depth, passes", [(0.49, True), (0.51, False)])
def test_steady_glitch_limit(rail, depth, passes):
    if passes:
        assert steady(pulse(rail, depth), rail) == pytest.approx(depth * VDD, rel=1e-9)
    else:
        with pytest.raises(measure.MeasureError, match="moves"):
            steady(pulse(rail, depth), rail)


@pytest.mark.parametrize("rail", [VDD, 0.0])
@pytest.mark.parametrize("share, passes", [(0.009, True), (0.011, False)])
def test_steady_settle_limit(rail, share, passes):
    output = np.full(TIME.shape, rail - share * VDD if rail else share * VDD)
    if passes:
        steady(output, rail)
    else:
        with pytest.raises(measure.MeasureError, match="not within 1%"):
            steady(output, rail)


def test_steady_checks_the_other_rail():
    with pytest.raises(measure.MeasureError, match="moves"):
        steady(np.full(TIME.shape, VDD), 0.0)


def test_steady_without_output_or_window():
    with pytest.raises(measure.MeasureError, match="no vector v\\(Z\\)"):
        measure.steady(waves(np.full(TIME.shape, VDD)), "Z", VDD, 0.0, 3 * NS, VDD)
    with pytest.raises(measure.MeasureError, match="fewer than two points"):
        steady(np.full(TIME.shape, VDD), VDD, 4 * NS, 5 * NS)
