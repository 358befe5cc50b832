#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pins.py  PD and TRIM switching levels and mid-level current
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import spicerun
from measure import VALUE_LINE, MeasureError, read_wrdata, value_at

SUPPLIES = [1.5, 3.3]
PINS = ["trim0", "trim1", "trim2", "pd"]
ILOAD = 10e-6
STEP = "10u"
MAXSTEPS = ("2u", "1u", "0.5u")

# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------
# PD is released from power-down, the regulator settles at code 0, and then each
# pin in turn ramps from VSS to VIN and back. A PD pulse with fast edges closes
# the run for the edge delay.

RELEASE = 0.1e-3
SETTLE = 8e-3
RAMP = 5e-3
HOLD = 2e-3
WINDOW = 0.5e-3
EDGE = 0.1e-6
PULSE = 1e-3
AFTER = 2e-3

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

SWITCH = 0.5
BAND = (0.1, 0.9)
LOGIC = 1.2
ALIVE_NA = 1.0
SHUT_SHARE = 0.1
RETURN_SHARE = 0.1
TAP_STEP_MIN = 0.01
RECHARGE = 1e-6
FLIP_BEFORE = 2e-6
FLIP_AFTER = 200e-6

COLUMNS = ["vin", "vout", "fb", "pd", "trim2", "trim1", "trim0", "pdb", "pdi",
           "supply", "output", "monitor", "pd_source", "trim2_source", "trim1_source", "trim0_source"]
VECTORS = ("v(VIN) v(VOUT) v(xdut.fb) v(PD) v(TRIM2) v(TRIM1) v(TRIM0) v(xdut.pdb) v(xdut.pdi) "
           "i(Vvin) i(Vout) i(Vmon) i(Vpd) i(Vtrim2) i(Vtrim1) i(Vtrim0)")


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

class Sweep:
    """Times of one pin's ramp up, hold high, ramp down and hold low."""

    def __init__(self, start):
        self.rise = start
        self.high = start + RAMP
        self.fall = start + RAMP + HOLD
        self.low = start + 2 * RAMP + HOLD
        self.end = start + 2 * RAMP + 2 * HOLD


def plan(pins=PINS):
    """Each pin's sweep in turn, the start of the closing PD pulse and the stop time."""
    sweeps, start = {}, SETTLE
    for pin in pins:
        sweeps[pin] = Sweep(start)
        start = sweeps[pin].end
    return sweeps, start, start + 2 * EDGE + PULSE + AFTER


def pin_pwl(pin, vin, sweeps, pulse):
    """PWL of one pin: its sweep, and for PD the release and the closing pulse too."""
    points = [(0.0, 0.0)]
    if pin == "pd":
        points = [(0.0, vin), (RELEASE, vin), (RELEASE + EDGE, 0.0)]
    sweep = sweeps[pin]
    points += [(sweep.rise, 0.0), (sweep.high, vin), (sweep.fall, vin), (sweep.low, 0.0)]
    if pin == "pd":
        points += [(pulse, 0.0), (pulse + EDGE, vin), (pulse + EDGE + PULSE, vin), (pulse + 2 * EDGE + PULSE, 0.0)]
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def average(time, signal, stop, width=WINDOW):
    """Mean of a waveform over the window that ends at stop."""
    if stop - width < time[0] or stop > time[-1]:
        raise MeasureError(f"window {stop - width:g} to {stop:g} s lies outside the run")
    inside = (time >= stop - width) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        return value_at(time, signal, stop - width / 2)
    times, values = time[inside], signal[inside]
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (times[-1] - times[0]))


def crossing(time, signal, threshold, start, stop, rising):
    """First time in [start, stop] at which the signal crosses threshold in the given direction."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    values = signal[inside]
    if rising:
        found = np.nonzero((values[:-1] < threshold) & (values[1:] >= threshold))[0]
    else:
        found = np.nonzero((values[:-1] > threshold) & (values[1:] <= threshold))[0]
    if len(found) == 0:
        direction = "rise" if rising else "fall"
        raise MeasureError(f"the signal does not {direction} through {threshold:g} between {start:g} and {stop:g} s")
    first = inside[found[0]]
    t0, t1, v0, v1 = time[first], time[first + 1], signal[first], signal[first + 1]
    return float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))


def share(signal, low, high):
    """The signal as a share of the way from its value with the pin low to that with the pin high."""
    if not (math.isfinite(low) and math.isfinite(high)) or low == high:
        raise MeasureError(f"the pin's two states give {low:g} and {high:g}, so no switching can be seen")
    return (signal - low) / (high - low)


def levels(time, moved, pin, supply, sweep):
    """Pin level, as a share of VIN, where the moved share crosses each threshold, both ways.

    Returns {(direction, threshold): level} for SWITCH and both BAND thresholds.
    """
    found = {}
    for threshold in (BAND[0], SWITCH, BAND[1]):
        for direction, start, stop in (("rise", sweep.rise, sweep.fall), ("fall", sweep.fall, sweep.end)):
            when = crossing(time, moved, threshold, start, stop, direction == "rise")
            found[direction, threshold] = value_at(time, pin, when) / value_at(time, supply, when)
    return found


def excess(time, ground, moved, sweep):
    """Ground current above its settled value for the pin's state at each instant.

    The settled value is blended from the values with the pin low and high in
    proportion to the moved share, because PD changes the regulator's own draw.
    """
    low = average(time, ground, sweep.rise)
    high = average(time, ground, sweep.fall)
    return ground - (low + (high - low) * np.clip(moved, 0.0, 1.0))


def worst_excess(time, extra, output, sweep, skip=()):
    """Highest excess current over the sweep, skipping samples while VOUT is recharged.

    The adaptive tail grows with the pass current, so while the output current
    exceeds its settled value by more than RECHARGE the excess is the loop's own.
    Samples inside the (start, stop) windows of skip are left out as well.
    """
    settled = average(time, output, sweep.rise)
    inside = (time >= sweep.rise) & (time <= sweep.end) & (output <= settled + RECHARGE)
    for start, stop in skip:
        inside &= (time < start) | (time > stop)
    if not np.any(inside):
        raise MeasureError(f"no quiet samples between {sweep.rise:g} and {sweep.end:g} s")
    return float(np.max(extra[inside]))


def flips(time, line, level, sweep):
    """Windows around every crossing of level by an internal line during the sweep.

    A PD flip passes the crossover current of the restoring inverter and the
    drivers, and shuts the regulator down or starts it, so FLIP_BEFORE to
    FLIP_AFTER around it is no held current. The start-up kick of the PTAT core
    lasted about 70 us at slow_cold and 1.5 V.
    """
    return [(float(time[index]) - FLIP_BEFORE, float(time[index]) + FLIP_AFTER)
            for index in level_crossings(time, line, level, sweep.rise, sweep.end)]


def level_crossings(time, line, level, start, stop):
    """Indices of the first sample past each crossing of level between start and stop."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    above = line[inside] > level
    return inside[1:][above[1:] != above[:-1]]


def at_level(time, signal, pin, level, sweep):
    """The signal when the pin first rises through level during its sweep."""
    return value_at(time, signal, crossing(time, pin, level, sweep.rise, sweep.fall, True))


def edge_delay(time, lines, supply, start, rising):
    """Time from the start of a PD edge until every internal line has crossed half of VIN.

    lines holds (waveform, follows) pairs, follows True for a line that moves with the pin.
    """
    half = value_at(time, supply, start) / 2
    stop = start + PULSE
    return max(crossing(time, line, half, start, stop, rising == follows) for line, follows in lines) - start


def pin_figures(time, wave, pin, sweep):
    """Switching levels, band edges and currents of one pin's sweep."""
    if pin == "pd":
        signal = wave["monitor"]
    else:
        signal = wave["fb"] / wave["vout"]
    low = average(time, signal, sweep.rise)
    high = average(time, signal, sweep.fall)
    again = average(time, signal, sweep.end)
    if pin == "pd" and high > SHUT_SHARE * low:
        raise MeasureError(f"PD high leaves I_P at {high * 1e9:.3g} nA of {low * 1e9:.3g} nA")
    if pin != "pd" and high > low * (1 - TAP_STEP_MIN):
        raise MeasureError(f"{pin} high moves the tap ratio from {low:.5f} to {high:.5f}, not down by {TAP_STEP_MIN:.0%}")
    if pin != "pd" and abs(again - low) > RETURN_SHARE * abs(high - low):
        raise MeasureError(f"{pin} back at VSS gives a tap ratio of {again:.6g} against {low:.6g} before its sweep")

    moved = share(signal, low, high)
    skip = []
    if pin == "pd":
        skip = flips(time, wave["pdb"], value_at(time, wave["vin"], sweep.rise) / 2, sweep)
    found = levels(time, moved, wave[pin], wave["vin"], sweep)
    extra = excess(time, wave["supply"] - wave["output"] - wave["monitor"], moved, sweep)
    inside = (time >= sweep.rise) & (time <= sweep.end)
    return {
        "rise": found["rise", SWITCH],
        "fall": found["fall", SWITCH],
        "low_edge": min(found["rise", BAND[0]], found["fall", BAND[0]]),
        "high_edge": max(found["rise", BAND[1]], found["fall", BAND[1]]),
        "current_ua": worst_excess(time, extra, wave["output"], sweep, skip) * 1e6,
        "state_1v2": at_level(time, moved, wave[pin], LOGIC, sweep),
        "current_1v2_ua": at_level(time, extra, wave[pin], LOGIC, sweep) * 1e6,
        "source_na": float(np.max(np.abs(wave[f"{pin}_source"][inside]))) * 1e9,
        **({"restart_na": again * 1e9} if pin == "pd" else {}),
    }


def judge(wave, sweeps, pulse):
    """Figures of one supply from its waveform columns."""
    time = wave["time"]
    first = sweeps[PINS[0]].rise
    running_na = average(time, wave["monitor"], first) * 1e9
    if running_na < ALIVE_NA:
        raise MeasureError(f"the PTAT core is dead before the sweeps (I_P {running_na:.3g} nA)")
    figures = {"ip_na": running_na, "vout_v": average(time, wave["vout"], first)}

    for pin in PINS:
        for name, value in pin_figures(time, wave, pin, sweeps[pin]).items():
            figures[f"{pin}_{name}"] = value

    lines = [(wave["pdb"], False), (wave["pdi"], True)]
    figures["pd_on_us"] = edge_delay(time, lines, wave["vin"], pulse, True) * 1e6
    figures["pd_off_us"] = edge_delay(time, lines, wave["vin"], pulse + EDGE + PULSE, False) * 1e6
    return figures


def read_wave(path):
    time, vectors = read_wrdata(path, len(COLUMNS))
    return {"time": time, **dict(zip(COLUMNS, vectors))}


def supply_name(vin):
    return f"{vin:g}".replace(".", "v")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
# doc/pins.rst is written from the runs of make pins and make pdramps. The
# recommended levels keep MARGIN from the worst band edge and are rounded outward
# to LEVEL_STEP.

CORNERS = ["tt", "slow_cold", "fast_hot"]
RUN_COMMAND = "signoff sim signoff/keireg.toml pins --corner tt,slow_cold,fast_hot --out build/pins"
RAMPS_COMMAND = ("PDSLOW_RAMP_MS=50 PDSLOW_TRAINS=both signoff sim signoff/keireg.toml pdslow --corner tt,slow_cold,fast_hot "
                 "--out build/pdramps")
RAMPS_MS = 50
MARGIN = 0.1
LEVEL_STEP = 0.05
PIN_FIGURES = ["rise", "fall", "low_edge", "high_edge", "current_ua", "state_1v2", "current_1v2_ua", "source_na"]
PIN_NAMES = {"pd": "PD", "trim2": "TRIM2", "trim1": "TRIM1", "trim0": "TRIM0"}
RELEASE_ERROR_MAX = 2.0
RELEASE_IP_MIN = 5.0


def figure_names():
    names = []
    for vin in SUPPLIES:
        suffix = supply_name(vin)
        names += [f"ip_na_{suffix}", f"vout_v_{suffix}", f"pd_on_us_{suffix}", f"pd_off_us_{suffix}", f"pd_restart_na_{suffix}"]
        names += [f"{pin}_{name}_{suffix}" for pin in PINS for name in PIN_FIGURES]
    return names


def read_figures(path, names, hint):
    """Every figure that one run printed; a missing or garbled figure raises."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing; {hint}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = VALUE_LINE.match(line)
        if match:
            found[match[1]] = float(match[2])
        elif re.match(r"^\s*[A-Za-z_]\w*\s*=", line):
            raise MeasureError(f"{path}:{number}: '{line.strip()}' is not a number")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise MeasureError(f"{path}: non-finite value for {', '.join(bad)}")
    return found


def read_run(path):
    return read_figures(path, figure_names(), "run make pins first")


def read_commit(path):
    """The commit the runs were made at, and the note on uncommitted changes if any."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().strip().splitlines()
    if not lines or not re.fullmatch(r"[0-9a-f]{40}", lines[0].strip()):
        raise MeasureError(f"{path}: the first line is not a commit")
    return lines[0].strip(), " ".join(line.strip() for line in lines[1:])


def made_at(commit, note):
    return f"at commit {commit}" + (f", {note}" if note else "")


def recommended(lows, highs, margin=MARGIN, step=LEVEL_STEP):
    """Low and high input levels, as shares of VIN, MARGIN outside the worst band edges."""
    if not lows or not highs:
        raise MeasureError("no band edges to derive levels from")
    low = math.floor(round((min(lows) - margin) / step, 6)) * step
    high = math.ceil(round((max(highs) + margin) / step, 6)) * step
    if low <= 0 or high >= 1 or low >= high:
        raise MeasureError(f"band edges {min(lows):.3f} to {max(highs):.3f} VIN leave no room for a margin of {margin} VIN")
    return round(low, 6), round(high, 6)


def table(title, headings, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [headings] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def run_failure(path, tool):
    """The message with which a command bench's run stopped, or None if it printed none."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing; run make pdramps first")
    for line in path.read_text().splitlines():
        if line.startswith(f"{tool}: ") and "run again" not in line:
            return line[len(tool) + 2:].strip()
    return None


def read_ramps(folder):
    """The 50 ms ramp runs of make pdramps with their commit, or None where none was made.

    A corner whose run stopped, or ended before its last figure, gets a message in
    place of figures; a figure that is not a number raises.
    """
    import pdslow

    folder = Path(folder)
    if not folder.exists():
        return None
    commit, note = read_commit(folder / "commit")
    runs = {}
    for corner in CORNERS:
        log = folder / "spec/pdslow" / corner / "command.log"
        failure = run_failure(log, "pdslow.py")
        if failure:
            runs[corner] = f"it stopped with the message '{failure}'"
            continue
        try:
            runs[corner] = read_figures(log, pdslow.figure_names(), "run make pdramps first")
        except MeasureError as error:
            if "no value for" not in str(error):
                raise
            runs[corner] = "it ended before it printed all its figures, with no message of its own"
            continue
        if runs[corner]["ramp_ms"] != RAMPS_MS:
            raise MeasureError(f"{folder}: the {corner} run ramped PD in {runs[corner]['ramp_ms']:g} ms, not {RAMPS_MS} ms")
    return made_at(commit, note), runs


def ramps_section(ramps):
    import pdslow

    out = ["""
5 Slow PD ramps
---------------

"""]
    if ramps is None:
        out.append("The 50 ms PD ramps (make pdramps) have not been run for this record.\n")
        return "".join(out)
    made, runs = ramps
    out.append(f"""The target make pdramps runs the slow PD bench (tools/pdslow.py, deck benches/pdslow.sp) with its ramps lengthened to {RAMPS_MS} ms ({RAMPS_COMMAND}, {made}). At VIN {SUPPLIES[0]:g} and {SUPPLIES[1]:g} V, with code {pdslow.CODE} held and a {pdslow.ILOAD * 1e6:g} uA load on 100 nF, PD is released by a fast edge for the reference output, asserted, released by a ramp from VIN to VSS, asserted again by a ramp from VSS to VIN, released by a second ramp, and finally pulsed {pdslow.PULSES} times for {pdslow.PULSE_HIGH * 1e6:g} us, {pdslow.PULSE_LOW * 1e6:g} us apart, with 0.1 us edges. Each release is judged {pdslow.AFTER_RAMP * 1e3:g} ms after its ramp ends ({pdslow.SETTLE * 1e3:g} ms after the fast release and the last pulse) by the PTAT current, read from a unit copy on PG, and by the output against the reference.

""")
    rows, errors, currents = [], [], []
    failed = {corner: run for corner, run in runs.items() if isinstance(run, str)}
    for corner in CORNERS:
        if corner in failed:
            continue
        for vin in SUPPLIES:
            found = {name: runs[corner][f"{name}_{supply_name(vin)}"] for name in pdslow.case_names()}
            worst = max(found[f"error_pct_{case}"] for case in pdslow.CASES[1:])
            errors.append(worst)
            currents += [found[f"ip_na_{case}"] for case in pdslow.CASES]
            rows.append([corner, f"{vin:g}", f"{found['ip_na_fast']:.3g}", f"{found['ip_na_ramp']:.3g}",
                         f"{found['ip_na_ramp_again']:.3g}", f"{found['ip_na_train']:.3g}", f"{found['shut_na']:.2g}",
                         f"{worst:.3g}"])
    if rows:
        out.append(table("PTAT current and output after each release, 50 ms ramps", [
            "corner", "VIN (V)", "I_P fast (nA)", "I_P first ramp (nA)", "I_P second ramp (nA)", "I_P after pulses (nA)",
            "I_P in PD (nA)", "worst output error (%)"], rows))
        met = max(errors) <= RELEASE_ERROR_MAX and min(currents) >= RELEASE_IP_MIN
        verdict = "so every release shown met" if met else "so not every release met"
        out.append(f"""
The worst output error is {max(errors):.3g} % and the lowest PTAT current after a release {min(currents):.3g} nA, {verdict} the limits that rows pd_slow and pd_slow_ptat set for the 5 ms ramps ({RELEASE_ERROR_MAX:g} % and {RELEASE_IP_MIN:g} nA).
""")
    for corner, message in failed.items():
        out.append(f"""
The run at {corner} gave no figures, because {message}.
""")
    return "".join(out)


def record(build, ramps_folder=None):
    build = Path(build)
    made = made_at(*read_commit(build / "commit"))
    runs = {corner: read_run(build / "spec/pins" / corner / "command.log") for corner in CORNERS}
    ramps = read_ramps(ramps_folder) if ramps_folder is not None else None
    trim_source = max(run[f"{pin}_source_na_{supply_name(vin)}"] for run in runs.values() for pin in PINS if pin != "pd"
                      for vin in SUPPLIES)
    pd_source = max(run[f"pd_source_na_{supply_name(vin)}"] for run in runs.values() for vin in SUPPLIES)
    out = [f""".. Generated by tools/pins.py --record from the runs of make pins
.. ({RUN_COMMAND}) {made}, and of make pdramps; edit the generator, not this file.

PD and TRIM inputs
==================

PD and the three TRIM pins are CMOS inputs referred to VIN, with no internal pull. PD enters a Schmitt trigger whose first stage is made of starved stacks, and two full-strength inverters after it drive the power-down lines PDB and PDI. Each TRIM pin drives two inverters made of starved stacks, which have no hysteresis. The pin bench (tools/pins.py, deck benches/pins.sp) runs the whole regulator at {ILOAD * 1e6:g} uA from VIN {SUPPLIES[0]:g} and {SUPPLIES[1]:g} V at each corner of the limits file. With the regulator settled at code 0, each pin in turn is ramped from VSS to VIN in {RAMP * 1e3:g} ms through 10 kOhm, held, and ramped back, while the other pins stay at VSS. The figures of sections 2 to 4 come from one run of that command ({made}). In that run ptat, vref and erramp were simulated extracted, and inputs, bias and pass as schematics.

1 Method
--------

A TRIM pin is judged on the tap it selects, read as the ratio of FB to VOUT, and PD on the PTAT current, read from a unit copy on PG. The switching level is the pin voltage at which that reading has moved half way between its two settled values, on the rising and on the falling ramp, and the hysteresis is the difference of the two. The band edges are the lowest pin voltage at which the reading has moved a tenth of the way and the highest at which it is still a tenth short. The mid-level current is the highest rise of the input current that does not reach VOUT over the sweep, taken against its settled value for the pin's state. Samples in which the output current exceeds its settled value by more than {RECHARGE * 1e6:g} uA are left out, because the adaptive tail of the amplifier grows while VOUT is recharged after a code step. For PD, {FLIP_BEFORE * 1e6:g} us before to {FLIP_AFTER * 1e6:g} us after each switching of PDB are left out too, because the restoring inverter and the drivers pass their crossover current there while the regulator shuts down or starts. The pin source itself supplied at most {trim_source:.2g} nA to a TRIM pin and {pd_source:.2g} nA to PD in these runs. Each pin is a gate, so these are peaks of gate charge, which for PD come where its Schmitt stage flips.

2 Switching levels and current
------------------------------

The table gives every pin at each corner and supply. Levels are shares of VIN, and the last two columns give the share of the step made and the current drawn with the pin at 1.2 V, as from logic in the 1.2 V domain.

"""]
    rows = []
    for pin in ["pd", "trim2", "trim1", "trim0"]:
        for corner in CORNERS:
            for vin in SUPPLIES:
                found = {name: runs[corner][f"{pin}_{name}_{supply_name(vin)}"] for name in PIN_FIGURES}
                rows.append([PIN_NAMES[pin], corner, f"{vin:g}", f"{found['rise']:.3f}", f"{found['fall']:.3f}",
                             f"{found['rise'] - found['fall']:.3f}", f"{found['low_edge']:.3f}", f"{found['high_edge']:.3f}",
                             f"{found['current_ua']:.3g}", f"{found['state_1v2']:.2f}", f"{found['current_1v2_ua']:.3g}"])
    out.append(table("Switching levels, hysteresis and mid-level current", [
        "pin", "corner", "VIN (V)", "rising (VIN)", "falling (VIN)", "hysteresis (VIN)", "band low (VIN)",
        "band high (VIN)", "mid-level (uA)", "moved at 1.2 V", "at 1.2 V (uA)"], rows))

    hysteresis = min(runs[corner][f"pd_rise_{supply_name(vin)}"] - runs[corner][f"pd_fall_{supply_name(vin)}"]
                     for corner in CORNERS for vin in SUPPLIES)
    out.append(f"""
The hysteresis of PD is at least {hysteresis:.3f} VIN over the corners and supplies.

3 Recommended levels
--------------------

Each pin's recommended levels keep {MARGIN:g} VIN outside its worst band edge over the corners and supplies, rounded outward to {LEVEL_STEP:g} VIN, to cover mismatch and the corners between those simulated, neither of which this run includes. The worst mid-level current is the highest of the table above.

""")
    rows = []
    summary = {}
    worst_current = 0.0
    for pin in ["pd", "trim2", "trim1", "trim0"]:
        lows = [runs[corner][f"{pin}_low_edge_{supply_name(vin)}"] for corner in CORNERS for vin in SUPPLIES]
        highs = [runs[corner][f"{pin}_high_edge_{supply_name(vin)}"] for corner in CORNERS for vin in SUPPLIES]
        currents = [(runs[corner][f"{pin}_current_ua_{supply_name(vin)}"], corner, vin) for corner in CORNERS for vin in SUPPLIES]
        low, high = recommended(lows, highs)
        current, corner, vin = max(currents)
        worst_current = max(worst_current, current)
        summary[pin] = (low, high)
        rows.append([PIN_NAMES[pin], f"below {low:g} VIN", f"above {high:g} VIN", f"{current:.3g}", f"{corner}, {vin:g} V"])
    out.append(table("Recommended input levels", ["pin", "low", "high", "worst mid-level current (uA)", "where"], rows))
    trim_high = max(summary[pin][1] for pin in ("trim2", "trim1", "trim0"))
    out.append(f"""
No pin held between the rails drew more than {worst_current:.2g} uA in these runs. With these levels a pin driven high from {LOGIC:g} V logic is within the recommended high level only up to VIN {LOGIC / trim_high:.2f} V for TRIM and {LOGIC / summary["pd"][1]:.2f} V for PD. Above that a level shifter to VIN is needed.
""")

    out.append("""
4 PD edge
---------

At the end of each run PD is pulsed with 0.1 us edges. The delay runs from the start of the edge until both internal lines, PDB and PDI, have crossed VIN/2. The table also gives the PTAT current before the sweeps and 2 ms after PD has ramped back to VSS, where a current near zero is the dead state of the core.

""")
    rows = []
    dead = []
    for corner in CORNERS:
        for vin in SUPPLIES:
            found = {name: runs[corner][f"{name}_{supply_name(vin)}"] for name in ("pd_on_us", "pd_off_us", "pd_restart_na", "ip_na")}
            if dead_restart(found):
                dead.append(f"{corner} at {vin:g} V")
            rows.append([corner, f"{vin:g}", f"{found['pd_on_us']:.3f}", f"{found['pd_off_us']:.3f}",
                         f"{found['ip_na']:.3g}", f"{found['pd_restart_na']:.3g}"])
    out.append(table("PD edge delay and restart", ["corner", "VIN (V)", "PD rising (us)", "PD falling (us)",
                                                   "I_P before (nA)", "I_P after slow release (nA)"], rows))
    if dead:
        out.append(f"""
The PTAT core stayed off after the slow release of PD at {", ".join(dead)}, so the run failed there. Its figures are still given above, because every pin had been swept by then.
""")
    else:
        out.append("\nThe PTAT core started again after every slow release of PD.\n")
    out.append(ramps_section(ramps))
    return "".join(out)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def simulate_stepped(template, setting, name, **fields):
    """Render and run a deck at the first of MAXSTEPS, and again at the next whenever it stops for want of a step.

    The PD Schmitt stage flips within nanoseconds where a ramp crosses its level.
    Steps of 5 to 20 us carried the whole-regulator transient up to the flip and
    then stopped it with timestep too small (20 us at all three corners, 5 us at
    fast_hot and 3.3 V), and 2 us once at slow_cold and 3.3 V, which 1 us passed.
    """
    for maxstep in MAXSTEPS:
        text = spicerun.render(template, setting, MAXSTEP=maxstep, **fields)
        try:
            return spicerun.simulate(text, setting.folder, name)
        except spicerun.TimestepError:
            if maxstep == MAXSTEPS[-1]:
                raise
            print(f"{name}: timestep too small at a {maxstep} maximum step, run again with a finer one", file=sys.stderr)


def run(setting, vin):
    sweeps, pulse, stop = plan()
    name = f"pins_{supply_name(vin)}"
    wave = setting.folder / f"{name}.dat"
    ramps = {pin.upper(): pin_pwl(pin, vin, sweeps, pulse) for pin in PINS}
    simulate_stepped("benches/pins.sp", setting, name, VIN=f"{vin:g}", ILOAD=f"{ILOAD:g}", STEP=STEP,
                     STOP=f"{stop:.9g}", WAVE=wave.name, VECTORS=VECTORS, **ramps)
    return judge(read_wave(wave), sweeps, pulse)


def dead_restart(figures):
    """Whether the PTAT stayed off after PD came back to VSS, judged against its running current."""
    return figures["pd_restart_na"] < (1 - RETURN_SHARE) * figures["ip_na"]


def bench():
    """Print every figure of both supplies, then fail if the core stayed off after a slow PD release."""
    setting = spicerun.Setting()
    dead = []
    for vin in SUPPLIES:
        figures = run(setting, vin)
        for name, value in figures.items():
            print(f"{name}_{supply_name(vin)} = {value:.6g}")
        if dead_restart(figures):
            dead.append(f"VIN {vin:g} V ({figures['pd_restart_na']:.3g} nA)")
    if dead:
        raise MeasureError(f"the PTAT core stayed off after the slow PD release at {', '.join(dead)}")


def main():
    parser = argparse.ArgumentParser(description="PD and TRIM pin bench, or its record with --record.")
    parser.add_argument("--record", action="store_true", help="write doc/pins.rst from the runs in build/pins and build/pdramps")
    parser.add_argument("--build", default=str(spicerun.ROOT / "build/pins"))
    parser.add_argument("--ramps", default=str(spicerun.ROOT / "build/pdramps"))
    parser.add_argument("--out", default=str(spicerun.ROOT / "doc/pins.rst"))
    args = parser.parse_args()
    try:
        if args.record:
            Path(args.out).write_text(record(args.build, args.ramps))
            print(f"wrote {args.out}")
        else:
            bench()
    except MeasureError as error:
        spicerun.fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
