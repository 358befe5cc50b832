# ------------------------------------------------------------------------------
# measure.py  waveform and report measurements for keireg benches
# ------------------------------------------------------------------------------

import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


class MeasureError(RuntimeError):
    """A measurement that cannot give a trustworthy number."""


def parse_values(text, wanted):
    """Read 'name = number' lines and return the wanted names.

    The last line of a name wins, as ngspice prints a value again after reset.
    Every wanted name must be present and finite.
    """
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise MeasureError(f"no value printed for {', '.join(missing)}")
    values = {name: found[name.lower()] for name in wanted}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"non-finite value for {', '.join(bad)}")
    return values


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of (time, value) pairs into time and value arrays.

    wrdata writes a time column before each vector; every time column must agree.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable waveform ({error})") from None
    if table.shape[1] != 2 * columns or table.shape[0] < 2:
        raise MeasureError(f"{path}: expected {columns} vectors, found {table.shape[1] / 2:g} over {table.shape[0]} rows")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [table[:, 2 * index + 1] for index in range(columns)]


def value_at(time, signal, when):
    """Linear interpolation of a waveform at one time inside the run."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, signal))


def settle_time(time, signal, start, final, band):
    """Time from start until the signal stays within band (relative) of final.

    Returns the delay after start. A signal that is outside the band at the end
    of the run never settled and raises.
    """
    if final == 0:
        raise MeasureError("final value is zero, so a relative band is undefined")
    window = time >= start
    if not np.any(window):
        raise MeasureError(f"start {start:g} s lies after the run")
    times, values = time[window], signal[window]
    outside = np.abs(values - final) > band * abs(final)
    if outside[-1]:
        raise MeasureError("the signal is outside the band at the end of the run")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # interpolate the crossing back into the band
    edge = final + math.copysign(band * abs(final), values[last] - final)
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    crossing = t0 if v1 == v0 else t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return float(crossing - start)


def peak(time, signal, start, stop):
    """Highest value of the signal between start and stop."""
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return float(np.max(signal[window]))


def worst_error_pct(levels, target):
    """Largest absolute deviation of the levels from target, in percent of target."""
    if not levels:
        raise MeasureError("no levels to judge")
    if target == 0:
        raise MeasureError("target is zero")
    return max(abs(level - target) / abs(target) * 100.0 for level in levels)


def closest_code(levels, target):
    """Index of the level nearest the target; the lower code wins a tie."""
    if not levels:
        raise MeasureError("no codes were simulated")
    return min(range(len(levels)), key=lambda code: (abs(levels[code] - target), code))
