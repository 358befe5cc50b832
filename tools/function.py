#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# function.py  trimmed regulator through a charge, load and PD cycle
# ------------------------------------------------------------------------------

import sys

import spicerun
import trim
from measure import MeasureError, closest_code, parse_values, worst_error_pct

# window end and its state
WINDOWS = [
    ("vout_cold_start", 8e-3),
    ("vout_heavy", 13e-3),
    ("vout_light", 18e-3),
    ("vout_rewake", 28e-3),
]
AVERAGE = 1e-3


def main():
    try:
        setting = spicerun.Setting()
        code = closest_code(trim.search(setting), trim.TARGET)
        names = [name for name, _ in WINDOWS]
        measures = trim.average_measures(names, [end for _, end in WINDOWS])
        text = spicerun.render("benches/function.sp", setting, MEASURES=measures, **trim.ties(code))
        levels = parse_values(spicerun.simulate(text, setting.folder, "function"), names)
        print(f"trim_code = {code}")
        for name in names:
            print(f"{name}_v = {levels[name]:.6f}")
        print(f"vout_error_pct = {worst_error_pct(list(levels.values()), trim.TARGET):.4f}")
    except MeasureError as error:
        spicerun.fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
