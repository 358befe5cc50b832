#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# curves.py  typical curves of the trimmed regulator
# ------------------------------------------------------------------------------

import csv
import math
import sys
from pathlib import Path

import numpy as np

import spicerun
import trim
from measure import MeasureError, closest_code, parse_values, peak, read_wrdata
from psrr_probe import PROBE, probe_text

ROOT = spicerun.ROOT
ESR = 0.1
LOADS = [("0ua", 0.0), ("1ua", 1e-6), ("20ua", 20e-6)]
WAKEUP_LOADS = [("0ua", 0.0), ("20ua", 20e-6)]
PSRR_LOAD = "20ua"
TEMPERATURES = [0, 10, 20, 27, 40, 50, 60, 70]

# VIN sweep
VIN_HIGH = 3.3
VIN_LOW = 1.5
VIN_MARK = 1.8
WAKE_LOAD_UA = 1.0
LOAD_CHANGE = 6e-3
LOAD_EDGE = 1e-3
RAMP_START = 12e-3
RAMP_END = 32e-3

# wake-up
RELEASE = 1e-3
WAKEUP_STOP = 5e-3
BEFORE_RELEASE = 0.25e-3

# temperature
SETTLE = 8e-3
AVERAGE = 1e-3
SETTLED_DRIFT = 1e-3

# loop and supply rejection
LOOP_SWEEP = "ac dec 20 0.1 10meg"
PTAT_ALIVE_NA = 1.0
SETTLED_SHARE = 0.05


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def level_at(x, y, where):
    """y at x = where, by linear interpolation; x may run either way but must cover where."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size:
        raise MeasureError(f"need two or more matching points, got {x.size} and {y.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite point in the curve")
    if not x.min() <= where <= x.max():
        raise MeasureError(f"{where:g} lies outside the curve ({x.min():g} to {x.max():g})")
    order = np.argsort(x, kind="stable")
    return float(np.interp(where, x[order], y[order]))


def spread_mv(levels):
    """Distance between the highest and the lowest level, in mV."""
    if len(levels) < 2:
        raise MeasureError("a spread needs two or more levels")
    if not all(math.isfinite(level) for level in levels):
        raise MeasureError("non-finite level")
    return (max(levels) - min(levels)) * 1e3


def unwrap_phase(phase):
    """Phase shifted by whole turns so that it starts between -180 and 180 deg."""
    phase = np.asarray(phase, dtype=float)
    return phase - 360.0 * math.floor(phase[0] / 360.0 + 0.5)


def loop_margin(frequency, magnitude_db, phase_deg):
    """Unity-gain frequency and phase margin at the first falling 0 dB crossing."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if frequency.size < 2 or not frequency.size == magnitude_db.size == phase_deg.size:
        raise MeasureError("loop gain needs two or more points of frequency, magnitude and phase")
    if not all(np.all(np.isfinite(column)) for column in (frequency, magnitude_db, phase_deg)):
        raise MeasureError("non-finite point in the loop gain")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop gain frequencies must be positive and rising")
    falling = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if falling.size == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    index = falling[0]
    share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
    crossing = 10 ** (low + share * (high - low))
    phase = unwrap_phase(phase_deg)
    phase_cross = phase[index] + share * (phase[index + 1] - phase[index])
    return float(crossing), float(180.0 + phase_cross)


def check_operating_point(values, label):
    """Fail an AC run whose operating point has a dead PTAT or an unsettled output."""
    current = values[f"ip_na_{label}"]
    if current < PTAT_ALIVE_NA:
        raise MeasureError(f"{label}: PTAT current {current:.3g} nA, the core is dead")
    pass_na, cap_na = values[f"ipass_na_{label}"], values[f"icap_na_{label}"]
    if abs(cap_na) > SETTLED_SHARE * abs(pass_na):
        raise MeasureError(f"{label}: {cap_na:.3g} nA still flows into the output capacitor "
                           f"against {pass_na:.3g} nA of pass current, so the transient had not settled")


def window(time, columns, start, stop):
    """Rows of the columns whose time lies between start and stop."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    return [column[keep] for column in columns]


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def supply_points():
    return [(0.0, VIN_HIGH), (RAMP_START, VIN_HIGH), (RAMP_END, VIN_LOW)]


def load_levels():
    """Load level in uA: the wake level until LOAD_CHANGE, then the sweep level."""
    return f"0 {{wake}} {LOAD_CHANGE:.9g} {{wake}} {LOAD_CHANGE + LOAD_EDGE:.9g} {{hold}}"


def vout_vin_runs():
    # The no-load sweep wakes at 1 uA and drops the load slowly, because a
    # wake-up overshoot at no load drains through the divider alone, 0.5 mV/ms.
    lines = []
    for label, current in LOADS:
        level = current * 1e6
        wake = WAKE_LOAD_UA if level == 0 else level
        lines += [f"alterparam wake = {wake:g}", f"alterparam hold = {level:g}", "reset",
                  f"tran 10u {RAMP_END:.9g} uic", f"wrdata vout_vin_{label}.dat v(VIN) v(VOUT)"]
    return "\n".join(lines)


def wakeup_runs():
    lines = []
    for label, current in WAKEUP_LOADS:
        lines += [f"alterparam iload = {current:g}", "reset",
                  f"tran 2u {WAKEUP_STOP:.9g} uic", f"wrdata wakeup_{label}.dat v(VOUT) i(Vsup)"]
    return "\n".join(lines)


def temperature_runs():
    lines = []
    for temp in TEMPERATURES:
        lines += ["reset", f"option temp = {temp}", f"tran 10u {SETTLE:.9g} uic",
                  f"meas tran vout_{temp}c avg v(VOUT) from={SETTLE - AVERAGE:.9g} to={SETTLE:.9g}",
                  f"meas tran before_{temp}c avg v(VOUT) from={SETTLE - 2 * AVERAGE:.9g} to={SETTLE - AVERAGE:.9g}",
                  f'echo "vout_{temp}c_v = $&vout_{temp}c"',
                  f'echo "before_{temp}c_v = $&before_{temp}c"']
    return "\n".join(lines)


def operating_point(label):
    return "\n".join([
        "let ip_na    = @n.xmon.nsg13_hv_pmos[ids] * 1e9",
        "let ipass    = @n.xpass.xpass.nsg13_hv_pmos[ids]",
        "let idivider = @n.xpass.xdiv_top.nr1[ibody]",
        "let icap_na  = (ipass - @bload[i] - idivider) * 1e9",
        "let ipass_na = ipass * 1e9",
        f'echo "ip_na_{label} = $&ip_na"',
        f'echo "ipass_na_{label} = $&ipass_na"',
        f'echo "icap_na_{label} = $&icap_na"'])


def loop_runs():
    lines = []
    for label, current in LOADS:
        lines += [f"alterparam iload = {current:g}", "reset", LOOP_SWEEP, operating_point(label),
                  "let gain = -v(FBTAP) / v(FBAMP)", "let magnitude = db(gain)",
                  "let phase = 180 / pi * cph(gain)", f"wrdata loop_{label}.dat magnitude phase"]
    return "\n".join(lines)


def op_names(labels):
    return [f"{kind}_{label}" for label in labels for kind in ("ip_na", "ipass_na", "icap_na")]


def code_bits(code):
    return {f"BIT{bit}": code >> bit & 1 for bit in range(3)}


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def write_table(path, header, columns):
    rows = np.column_stack(columns)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows([f"{value:.9g}" for value in row] for row in rows)


def write_run(folder, corner, code):
    commit, tree = spicerun.commit_record()
    lines = [("bench", "curves"), ("corner", corner), ("commit", commit), ("tree", tree),
             ("trim_code", code), ("esr_ohm", ESR)]
    Path(folder, "run.txt").write_text("".join(f"{key} = {value}\n" for key, value in lines))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_vout_vin(setting, ties, figures):
    text = spicerun.render("benches/curves/vout_vin.sp", setting, ESR=ESR, SUPPLY=pwl(supply_points()),
                           VIN_HIGH=VIN_HIGH, LOAD=load_levels(), RUNS=vout_vin_runs(), **ties)
    spicerun.simulate(text, setting.folder, "vout_vin")
    for label, _ in LOADS:
        time, (vin, vout) = read_wrdata(setting.folder / f"vout_vin_{label}.dat", 2)
        vin, vout = window(time, (vin, vout), RAMP_START, RAMP_END)
        write_table(setting.folder / f"vout_vin_{label}.csv", ["vin_v", "vout_v"], [vin, vout])
        figures[f"vout_1v8_{label}_v"] = level_at(vin, vout, VIN_MARK)
        figures[f"vout_span_{label}_mv"] = spread_mv(list(vout))


def run_wakeup(setting, ties, figures):
    text = spicerun.render("benches/curves/wakeup.sp", setting, ESR=ESR, RELEASE=f"{RELEASE:.9g}",
                           RELEASE_END=f"{RELEASE + 0.1e-6:.9g}", RUNS=wakeup_runs(), **ties)
    spicerun.simulate(text, setting.folder, "wakeup")
    for label, _ in WAKEUP_LOADS:
        time, (vout, supply) = read_wrdata(setting.folder / f"wakeup_{label}.dat", 2)
        shown = window(time, (time, vout, supply), RELEASE - BEFORE_RELEASE, WAKEUP_STOP)
        write_table(setting.folder / f"wakeup_{label}.csv", ["time_ms", "vout_v", "input_ua"],
                    [(shown[0] - RELEASE) * 1e3, shown[1], -shown[2] * 1e6])
        figures[f"wakeup_peak_{label}_v"] = peak(time, vout, RELEASE, WAKEUP_STOP)
        figures[f"wakeup_input_peak_{label}_ua"] = peak(time, -supply, RELEASE, WAKEUP_STOP) * 1e6


def run_loop(setting, probe, code, figures):
    text = spicerun.render("benches/curves/loop.sp", setting, ESR=ESR, PROBE=probe, RUNS=loop_runs(),
                           **code_bits(code))
    output = spicerun.simulate(text, setting.folder, "loop")
    values = parse_values(output, op_names([label for label, _ in LOADS]))
    for label, _ in LOADS:
        check_operating_point(values, label)
        frequency, (magnitude, phase) = read_wrdata(setting.folder / f"loop_{label}.dat", 2)
        phase = unwrap_phase(phase)
        write_table(setting.folder / f"loop_{label}.csv", ["frequency_hz", "magnitude_db", "phase_deg"],
                    [frequency, magnitude, phase])
        crossing, margin = loop_margin(frequency, magnitude, phase)
        figures[f"crossing_{label}_hz"] = crossing
        figures[f"margin_{label}_deg"] = margin


def run_psrr(setting, probe, code, figures):
    wave = f"psrr_{PSRR_LOAD}.dat"
    text = spicerun.render("benches/curves/psrr.sp", setting, ESR=ESR, PROBE=probe, WAVE=wave,
                           OPERATING_POINT=operating_point(PSRR_LOAD), **code_bits(code))
    output = spicerun.simulate(text, setting.folder, "psrr")
    check_operating_point(parse_values(output, op_names([PSRR_LOAD])), PSRR_LOAD)
    frequency, (rejection,) = read_wrdata(setting.folder / wave, 1)
    write_table(setting.folder / f"psrr_{PSRR_LOAD}.csv", ["frequency_hz", "rejection_db"], [frequency, rejection])
    figures[f"psrr_1k_{PSRR_LOAD}_db"] = level_at(np.log10(frequency), rejection, 3.0)


def run_vout_temp(setting, ties, figures):
    text = spicerun.render("benches/curves/vout_temp.sp", setting, ESR=ESR, RUNS=temperature_runs(), **ties)
    output = spicerun.simulate(text, setting.folder, "vout_temp")
    names = [f"{kind}_{temp}c_v" for temp in TEMPERATURES for kind in ("vout", "before")]
    values = parse_values(output, names)
    for temp in TEMPERATURES:
        drift = abs(values[f"vout_{temp}c_v"] - values[f"before_{temp}c_v"])
        if drift > SETTLED_DRIFT:
            raise MeasureError(f"{temp} C: the output moved {drift * 1e3:.2f} mV over its last two milliseconds")
    levels = [values[f"vout_{temp}c_v"] for temp in TEMPERATURES]
    write_table(setting.folder / "vout_temp.csv", ["temp_c", "vout_v"], [np.array(TEMPERATURES, dtype=float), levels])
    figures["vout_temp_spread_mv"] = spread_mv(levels)


def main():
    try:
        setting = spicerun.Setting()
        levels = trim.search(setting)
        code = closest_code(levels, trim.TARGET)
        write_run(setting.folder, setting.corner, code)
        ties = trim.ties(code)
        probe = probe_text(Path(ROOT, PROBE).read_text(), monitor=True)
        figures = {"trim_code": code, "vout_searched_v": levels[code]}
        run_vout_vin(setting, ties, figures)
        run_wakeup(setting, ties, figures)
        run_loop(setting, probe, code, figures)
        run_psrr(setting, probe, code, figures)
        run_vout_temp(setting, ties, figures)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        spicerun.fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
