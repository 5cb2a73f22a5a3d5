import math

import numpy as np


class MeasureError(Exception):
    pass


# Output must end within this share of the swing from its rail before the next edge
SETTLE_SHARE = 0.01


class Waves:
    """Columns of one ngspice wrdata file, with a single time scale."""

    def __init__(self, names, data, source):
        self.names = names
        self.data = data
        self.source = source
        self.time = data[:, 0]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise MeasureError(f"{self.source}: no vector {name} (has {', '.join(self.names[1:])})")
        return self.data[:, self.names.index(key)]


def read_wrdata(path, expected):
    """Read a wrdata file written with wr_singlescale and wr_vecnames, holding exactly the expected vectors."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    wanted = ["time"] + [name.lower() for name in expected]
    if names != wanted:
        raise MeasureError(f"{path}: header {' '.join(names)}, expected {' '.join(wanted)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: not a finite number in '{line.strip()}'")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return Waves(names, data, path)


def crossing(time, value, level, rising, start, end):
    """Time of the last crossing of level in the given direction within [start, end]."""
    inside = (time >= start) & (time <= end)
    index = np.nonzero(inside)[0]
    if index.size < 2:
        raise MeasureError(f"fewer than two points between {start:.4g} s and {end:.4g} s")
    t = time[index]
    v = value[index] - level
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if hits.size == 0:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V between {start:.4g} s and {end:.4g} s")
    k = hits[-1]
    return t[k] + (t[k + 1] - t[k]) * (-v[k]) / (v[k + 1] - v[k])


def integral(time, value, start, end):
    """Trapezoidal integral over [start, end], with the end points interpolated."""
    if end <= start:
        raise MeasureError(f"empty window from {start:.4g} s to {end:.4g} s")
    # ngspice may stop a rounding error short of the requested time
    slack = 1e-6 * (time[-1] - time[0])
    if start < time[0] - slack or end > time[-1] + slack:
        raise MeasureError(f"window {start:.4g} s to {end:.4g} s lies outside the simulation")
    start, end = max(start, time[0]), min(end, time[-1])
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.trapezoid(v, t))


def value_at(time, value, moment):
    return float(np.interp(moment, time, value))


def edge(waves, input_name, output_name, input_rising, output_rising, start, end, vdd,
         delay_share=0.5, slew_low=0.2, slew_high=0.8):
    """Delay and slew of one output edge caused by one input edge, both inside [start, end]."""
    time = waves.time
    vin = waves[f"v({input_name})"]
    vout = waves[f"v({output_name})"]
    t_in = crossing(time, vin, delay_share * vdd, input_rising, start, end)
    t_out = crossing(time, vout, delay_share * vdd, output_rising, start, end)
    t_low = crossing(time, vout, slew_low * vdd, output_rising, start, end)
    t_high = crossing(time, vout, slew_high * vdd, output_rising, start, end)
    slew = t_high - t_low if output_rising else t_low - t_high
    if slew <= 0:
        raise MeasureError(f"output {output_name} passes its slew thresholds out of order")
    final = value_at(time, vout, end)
    rail = vdd if output_rising else 0.0
    if abs(final - rail) > SETTLE_SHARE * vdd:
        raise MeasureError(
            f"output {output_name} ends at {final:.4g} V, not within {SETTLE_SHARE:.0%} of {rail:g} V, by {end:.4g} s")
    return t_out - t_in, slew


def steady(waves, output_name, rail, start, end, vdd, share=0.5):
    """Raise unless the output stays nearer its rail than share of the swing over [start, end] and ends settled."""
    time = waves.time
    vout = waves[f"v({output_name})"]
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:.4g} s and {end:.4g} s")
    farthest = float(np.max(np.abs(vout[inside] - rail)))
    if farthest >= share * vdd:
        raise MeasureError(f"output {output_name} moves {farthest:.4g} V from its rail at {rail:g} V, "
                           f"although the input should leave it there in this state")
    final = value_at(time, vout, end)
    if abs(final - rail) > SETTLE_SHARE * vdd:
        raise MeasureError(
            f"output {output_name} ends at {final:.4g} V, not within {SETTLE_SHARE:.0%} of {rail:g} V, by {end:.4g} s")
    return farthest


def supply_energy(waves, supplies, start, end):
    """Energy delivered by the supply sources over [start, end]; supplies maps source name to voltage."""
    total = 0.0
    for name, volts in supplies.items():
        total -= volts * integral(waves.time, waves[f"i({name})"], start, end)
    return total


def supply_power(waves, supplies, moment):
    return -sum(volts * value_at(waves.time, waves[f"i({name})"], moment) for name, volts in supplies.items())


def pin_charge(waves, source, start, end):
    """Charge that an input source delivers into its pin over [start, end]."""
    return -integral(waves.time, waves[f"i({source})"], start, end)


def worst(candidates):
    """The (key, value) candidate with the greatest value; on a tie the first is kept."""
    if not candidates:
        raise MeasureError("no candidate to pick the worst from")
    best = None
    for key, value in candidates:
        if best is None or value > best[1]:
            best = (key, value)
    return best
