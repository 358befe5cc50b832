#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# function.py  trimmed regulator through charge, load, PD and VIN steps
# ------------------------------------------------------------------------------

import sys

import spicerun
import trim
from measure import MeasureError, closest_code, parse_values, worst_error_pct

EDGE = 1e-6
VIN_EDGE = 10e-6
WINDOW = 1e-3
STEP_LOW = 1.5
STEP_HIGH = 3.3
STEP_CYCLES = 5
STEP_HOLD = 1e-3

# phases: name, length, load in uA, PD, VIN (None for the corner supply, or
# "steps" for STEP_CYCLES cycles between STEP_LOW and STEP_HIGH, then a window)
PHASES = [
    ("cold_start", 8e-3, 1, 0, None),
    ("heavy", 5e-3, 20, 0, None),
    ("light", 5e-3, 1, 0, None),
    ("power_down", 2e-3, 1, 1, None),
    ("rewake", 8e-3, 1, 0, None),
    ("low_supply", 1e-3, 0, 0, STEP_LOW),
    ("steps_no_load", 2 * STEP_CYCLES * STEP_HOLD + WINDOW, 0, 0, "steps"),
    ("steps_heavy", 2 * STEP_CYCLES * STEP_HOLD + WINDOW, 20, 0, "steps"),
]
JUDGED = ["cold_start", "heavy", "light", "rewake", "low_supply", "steps_no_load", "steps_heavy"]


def schedule(vdd, phases=PHASES):
    """PWL point lists of supply, PD and load, and the end time of each phase."""
    supply, pd, load, ends = [(0.0, 0.0), (10e-6, vdd)], [(0.0, 0.0)], [(0.0, phases[0][2])], {}
    time, level, pd_level, load_level = 0.0, vdd, 0.0, phases[0][2]
    for name, length, current, down, vin in phases:
        if current != load_level:
            load += [(time, load_level), (time + EDGE, current)]
            load_level = current
        if down * vdd != pd_level:
            pd += [(time, pd_level), (time + EDGE, down * vdd)]
            pd_level = down * vdd
        target = vdd if vin is None else vin
        if vin == "steps":
            for cycle in range(STEP_CYCLES):
                start = time + 2 * cycle * STEP_HOLD
                supply += [(start, STEP_LOW), (start + VIN_EDGE, STEP_HIGH),
                           (start + STEP_HOLD, STEP_HIGH), (start + STEP_HOLD + VIN_EDGE, STEP_LOW)]
            level = STEP_LOW
        elif target != level:
            supply += [(time, level), (time + VIN_EDGE, target)]
            level = target
        time += length
        ends[name] = time
    return supply, pd, load, ends


def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def window_measures(ends):
    """Lowest and highest output in the last WINDOW of each judged phase."""
    lines = []
    for name in JUDGED:
        start, stop = ends[name] - WINDOW, ends[name]
        for kind in ("min", "max"):
            lines += [f"meas tran {name}_{kind} {kind} v(VOUT) from={start:.9g} to={stop:.9g}",
                      f"echo \"{name}_{kind}_v = $&{name}_{kind}\""]
    return "\n".join(lines)


def main():
    try:
        setting = spicerun.Setting()
        code = closest_code(trim.search(setting), trim.TARGET)
        supply, pd, load, ends = schedule(setting.vdd)
        names = [f"{name}_{kind}_v" for name in JUDGED for kind in ("min", "max")]
        text = spicerun.render("benches/function.sp", setting, SUPPLY=pwl(supply), PD=pwl(pd), LOAD=pwl(load),
                               STOP=f"{max(ends.values()):.9g}", MEASURES=window_measures(ends), **trim.ties(code))
        levels = parse_values(spicerun.simulate(text, setting.folder, "function"), names)
        print(f"trim_code = {code}")
        for name in names:
            print(f"{name} = {levels[name]:.6f}")
        print(f"vout_error_pct = {worst_error_pct(list(levels.values()), trim.TARGET):.4f}")
    except MeasureError as error:
        spicerun.fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
