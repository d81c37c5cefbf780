import math
import re

import numpy as np


class MeasureError(Exception):
    pass


def crossing(time, wave, level, rising, start, stop):
    """Time of the first crossing of level in one direction between start and stop, by linear
    interpolation between time points."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(time) != len(wave) or len(time) < 2:
        raise MeasureError(f"a wave of {len(wave)} points against {len(time)} time points")
    before, after = wave[:-1], wave[1:]
    if rising:
        found = (before < level) & (after >= level)
    else:
        found = (before > level) & (after <= level)
    for index in found.nonzero()[0]:
        share = (level - before[index]) / (after[index] - before[index])
        when = time[index] + share * (time[index + 1] - time[index])
        if when < start:
            continue
        if when > stop:
            break
        return float(when)
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4g} V between {start * 1e9:.4g} ns and"
                       f" {stop * 1e9:.4g} ns")


def settled(time, wave, rail, swing, tolerance, stop):
    """The wave must sit within tolerance of its swing from rail at stop."""
    time = np.asarray(time, dtype=float)
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
    value = float(np.interp(stop, time, wave))
    if abs(value - rail) > tolerance * swing:
        raise MeasureError(f"the output is {value:.4g} V at {stop * 1e9:.4g} ns, more than"
                           f" {tolerance:.0%} of {swing:.4g} V from its rail at {rail:.4g} V")
    return value


def edge(time, a, x, vin, vout, rising_in, rising_out, start, stop, thresholds):
    """Delay from the input's to the output's delay threshold and the output's slew, both in s.
    The output is sought from the start of the input ramp, because on a slow ramp the cell can
    switch before the input reaches its threshold."""
    low, middle, high = thresholds
    t_in = crossing(time, a, middle * vin, rising_in, start, stop)
    t_out = crossing(time, x, middle * vout, rising_out, start, stop)
    first, last = (low, high) if rising_out else (high, low)
    t_first = crossing(time, x, first * vout, rising_out, start, stop)
    t_last = crossing(time, x, last * vout, rising_out, t_first, stop)
    settled(time, x, vout if rising_out else 0.0, vout, 0.02, stop)
    return t_out - t_in, t_last - t_first


def integral(time, values, start, stop):
    """Trapezoidal integral of values between start and stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run covers {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, not"
                           f" {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, points))


def slowest(values):
    """The side state with the largest value, and that value. values maps state to value."""
    if not values:
        raise MeasureError("no side state to choose from")
    worst = None
    for state, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"side state {state} has no finite value ({value})")
        if worst is None or value > values[worst]:
            worst = state
    return worst, values[worst]


PRINTED = re.compile(r"^\s*([a-z_][\w.()\[\]]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def printed(text, names):
    """Values that ngspice printed as 'name = value', for each of names; a name that is
    missing, printed twice or not a number fails."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name not in names:
            continue
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{name} is printed as {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is printed as {match.group(2)!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing)}")
    return found
