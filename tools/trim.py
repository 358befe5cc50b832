#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py  production trim of the keireg output tap
# ------------------------------------------------------------------------------
"""Pick the trim code at 27 C, 1.8 V and 1 uA, then optionally judge it.

The search steps the code from 0 to 7 in one transient and keeps the code whose
output lies closest to 1.20 V. With --evaluate, the held code is run over VIN
1.5, 1.8 and 3.3 V and loads 0, 1 and 20 uA at the corner's temperature, after
a repeat of the search point that must agree within 0.1 mV, so that search and
evaluation saw the same mismatch draw.
"""

import argparse
import sys

import spicerun
from measure import MeasureError, closest_code, parse_values

TARGET = 1.20
NOMINAL_CODE = 4
REPEAT_LIMIT = 0.1e-3

RELEASE = 0.1e-3
FIRST_PLATEAU = 8e-3
PLATEAU = 5e-3
AVERAGE = 1e-3
EDGE = 1e-6
RAMP = 0.5e-3
STEP = "10u"

EVALUATION_POINTS = [
    (1.8, 1e-6), (1.5, 1e-6), (3.3, 1e-6),
    (3.3, 0.0), (1.8, 0.0), (1.5, 0.0),
    (1.5, 20e-6), (1.8, 20e-6), (3.3, 20e-6),
]


def plateau_ends(count):
    """End time of each plateau: a long first one for wake-up, then equal ones."""
    return [FIRST_PLATEAU + index * PLATEAU for index in range(count)]


def code_bit_pwl(bit, codes, high):
    """PWL of one TRIM bit through a code staircase, with 1 us edges."""
    points, level = [(0.0, high * (codes[0] >> bit & 1))], None
    level = points[0][1]
    for start, code in zip(plateau_ends(len(codes))[:-1], codes[1:]):
        new = high * (code >> bit & 1)
        if new != level:
            points += [(start, level), (start + EDGE, new)]
            level = new
    return pwl(points)


def staircase_pwl(values, ramp, released=None):
    """PWL holding each value for its plateau, moving between them in ramp.

    With released, the first value starts from zero at that time.
    """
    points = [(0.0, values[0])] if released is None else [(0.0, 0.0), (released, 0.0), (released + EDGE, values[0])]
    for start, (before, after) in zip(plateau_ends(len(values))[:-1], zip(values, values[1:])):
        if after != before:
            points += [(start, before), (start + ramp, after)]
    return pwl(points)


def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def average_measures(names, ends):
    return "\n".join(
        f"meas tran {name} avg v(VOUT) from={end - AVERAGE:.9g} to={end:.9g}\necho \"{name} = $&{name}\""
        for name, end in zip(names, ends))


def search(setting):
    """Output at each of the eight codes; returns the list of volts by code."""
    codes = list(range(8))
    ends = plateau_ends(len(codes))
    names = [f"vout_code{code}" for code in codes]
    text = spicerun.render(
        "benches/trim_search.sp", setting,
        TRIM2=code_bit_pwl(2, codes, 1.8), TRIM1=code_bit_pwl(1, codes, 1.8), TRIM0=code_bit_pwl(0, codes, 1.8),
        STEP=STEP, STOP=f"{ends[-1]:.9g}", MEASURES=average_measures(names, ends))
    output = spicerun.simulate(text, setting.folder, "trim_search")
    values = parse_values(output, names)
    return [values[name] for name in names]


def evaluate(setting, code, searched):
    """Output at the nine supply and load points with the code held."""
    ends = plateau_ends(len(EVALUATION_POINTS))
    supply = staircase_pwl([vin for vin, _ in EVALUATION_POINTS], RAMP)
    load = staircase_pwl([current * 1e6 for _, current in EVALUATION_POINTS], EDGE, released=RELEASE)
    names = [f"vout_point{index}" for index in range(len(EVALUATION_POINTS))]
    text = spicerun.render(
        "benches/trim_eval.sp", setting, SUPPLY=supply, LOAD=load, STEP=STEP, **ties(code),
        REPEAT_STOP=f"{ends[0]:.9g}", REPEAT_MEASURES=average_measures(["vout_repeat"], ends[:1]),
        STOP=f"{ends[-1]:.9g}", MEASURES=average_measures(names, ends))
    output = spicerun.simulate(text, setting.folder, "trim_eval")
    values = parse_values(output, ["vout_repeat", *names])
    check_repeat(searched, values["vout_repeat"])
    return [values[name] for name in names]


def ties(code):
    """Template fields tying each TRIM pin of a held code to VIN or VSS."""
    return {f"TIE{bit}": ("VIN" if code >> bit & 1 else "0") for bit in range(3)}


def check_repeat(searched, repeated):
    if abs(searched - repeated) > REPEAT_LIMIT:
        raise MeasureError(
            f"the search point gave {searched:.6f} V and its repeat {repeated:.6f} V, "
            f"{abs(searched - repeated) * 1e3:.3f} mV apart (limit {REPEAT_LIMIT * 1e3:g} mV)")


def untrimmed_error_pct(levels):
    return abs(levels[NOMINAL_CODE] - TARGET) / TARGET * 100.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--evaluate", action="store_true", help="run the held code over supply and load")
    args = parser.parse_args()
    try:
        setting = spicerun.Setting()
        levels = search(setting)
        code = closest_code(levels, TARGET)
        print(f"trim_code = {code}")
        print(f"vout_searched_v = {levels[code]:.6f}")
        print(f"untrimmed_error_pct = {untrimmed_error_pct(levels):.4f}")
        if args.evaluate:
            held = evaluate(setting, code, levels[code])
            print(f"vout_min_v = {min(held):.6f}")
            print(f"vout_max_v = {max(held):.6f}")
    except MeasureError as error:
        spicerun.fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
