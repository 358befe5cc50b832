#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# linestep.py  trimmed output through repeated 1.5 to 3.3 V VIN steps
# ------------------------------------------------------------------------------

import sys

import spicerun
import trim
from function import STEP_CYCLES, STEP_HOLD, WINDOW, pwl, schedule
from measure import MeasureError, closest_code, parse_values

LOW, HIGH = 1.14, 1.26
SETTLED = 0.5e-3
STEPS = 2 * STEP_CYCLES * STEP_HOLD + WINDOW

PHASES = [
    ("wake", 8e-3, 0, 0, None),
    ("before", 1e-3, 0, 0, 1.5),
    ("no_load", STEPS, 0, 0, "steps"),
    ("heavy_before", 1e-3, 20, 0, 1.5),
    ("heavy", STEPS, 20, 0, "steps"),
]


def measures(ends):
    """Peak and lowest output over each step sequence, and its settled level after."""
    lines = []
    for name, start in (("no_load", ends["before"]), ("heavy", ends["heavy_before"])):
        stop = ends[name]
        lines += [f"meas tran {name}_peak max v(VOUT) from={start:.9g} to={stop:.9g}",
                  f"meas tran {name}_low min v(VOUT) from={start:.9g} to={stop:.9g}",
                  f"meas tran {name}_settled avg v(VOUT) from={stop - SETTLED:.9g} to={stop:.9g}"]
    for name in ("before", "heavy_before"):
        lines.append(f"meas tran {name}_level avg v(VOUT) from={ends[name] - SETTLED:.9g} to={ends[name]:.9g}")
    for name in NAMES:
        lines.append(f"echo \"{name} = $&{name.removesuffix('_v')}\"")
    return "\n".join(lines)


NAMES = [f"{load}_{kind}_v" for load in ("no_load", "heavy") for kind in ("peak", "low", "settled")] + \
        ["before_level_v", "heavy_before_level_v"]


def judge(levels):
    """Pump of the no-load output by the steps, in mV, and whether every level stayed inside."""
    pump_mv = (levels["no_load_settled_v"] - levels["before_level_v"]) * 1e3
    inside = all(LOW <= levels[name] <= HIGH for name in NAMES)
    return pump_mv, inside


def main():
    try:
        setting = spicerun.Setting()
        code = closest_code(trim.search(setting), trim.TARGET)
        supply, pd, load, ends = schedule(setting.vdd, PHASES)
        text = spicerun.render("benches/function.sp", setting, SUPPLY=pwl(supply), PD=pwl(pd), LOAD=pwl(load),
                               STOP=f"{max(ends.values()):.9g}", MEASURES=measures(ends), **trim.ties(code))
        levels = parse_values(spicerun.simulate(text, setting.folder, "linestep"), NAMES)
        pump_mv, inside = judge(levels)
        print(f"trim_code = {code}")
        for name in NAMES:
            print(f"{name} = {levels[name]:.6f}")
        print(f"pump_mv = {pump_mv:.4f}")
        if not inside:
            raise MeasureError(f"the output left {LOW} to {HIGH} V during or after the VIN steps")
    except MeasureError as error:
        spicerun.fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
