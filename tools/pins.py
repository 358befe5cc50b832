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
MAXSTEP = "20u"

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


def worst_excess(time, extra, output, sweep):
    """Highest excess current over the sweep, skipping samples while VOUT is recharged.

    The adaptive tail grows with the pass current, so while the output current
    exceeds its settled value by more than RECHARGE the excess is the loop's own.
    """
    settled = average(time, output, sweep.rise)
    inside = (time >= sweep.rise) & (time <= sweep.end) & (output <= settled + RECHARGE)
    if not np.any(inside):
        raise MeasureError(f"no quiet samples between {sweep.rise:g} and {sweep.end:g} s")
    return float(np.max(extra[inside]))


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
    found = levels(time, moved, wave[pin], wave["vin"], sweep)
    extra = excess(time, wave["supply"] - wave["output"] - wave["monitor"], moved, sweep)
    inside = (time >= sweep.rise) & (time <= sweep.end)
    return {
        "rise": found["rise", SWITCH],
        "fall": found["fall", SWITCH],
        "low_edge": min(found["rise", BAND[0]], found["fall", BAND[0]]),
        "high_edge": max(found["rise", BAND[1]], found["fall", BAND[1]]),
        "current_ua": worst_excess(time, extra, wave["output"], sweep) * 1e6,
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
# doc/pins.rst is written from the runs of make pins. The recommended levels keep
# MARGIN from the worst band edge and are rounded outward to LEVEL_STEP.

CORNERS = ["tt", "slow_cold", "fast_hot"]
RUN_COMMAND = "signoff sim signoff/keireg.toml pins --corner tt,slow_cold,fast_hot --out build/pins"
MARGIN = 0.1
LEVEL_STEP = 0.05
PIN_FIGURES = ["rise", "fall", "low_edge", "high_edge", "current_ua", "state_1v2", "current_1v2_ua", "source_na"]
PIN_NAMES = {"pd": "PD", "trim2": "TRIM2", "trim1": "TRIM1", "trim0": "TRIM0"}


def figure_names():
    names = []
    for vin in SUPPLIES:
        suffix = supply_name(vin)
        names += [f"ip_na_{suffix}", f"vout_v_{suffix}", f"pd_on_us_{suffix}", f"pd_off_us_{suffix}", f"pd_restart_na_{suffix}"]
        names += [f"{pin}_{name}_{suffix}" for pin in PINS for name in PIN_FIGURES]
    return names


def read_run(path):
    """Every figure that one corner's run printed; a missing or garbled figure raises."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing; run make pins first")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = VALUE_LINE.match(line)
        if match:
            found[match[1]] = float(match[2])
        elif re.match(r"^\s*[A-Za-z_]\w*\s*=", line):
            raise MeasureError(f"{path}:{number}: '{line.strip()}' is not a number")
    missing = [name for name in figure_names() if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    bad = [name for name in figure_names() if not math.isfinite(found[name])]
    if bad:
        raise MeasureError(f"{path}: non-finite value for {', '.join(bad)}")
    return found


def read_commit(path):
    """The commit the runs were made at, and the note on uncommitted changes if any."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().strip().splitlines()
    if not lines or not re.fullmatch(r"[0-9a-f]{40}", lines[0].strip()):
        raise MeasureError(f"{path}: the first line is not a commit")
    return lines[0].strip(), " ".join(line.strip() for line in lines[1:])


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


def record(build):
    build = Path(build)
    commit, note = read_commit(build / "commit")
    runs = {corner: read_run(build / "spec/pins" / corner / "command.log") for corner in CORNERS}
    made = f"at commit {commit}" + (f", {note}" if note else "")
    source = max(run[f"{pin}_source_na_{supply_name(vin)}"] for run in runs.values() for pin in PINS for vin in SUPPLIES)
    out = [f""".. Generated by tools/pins.py --record from the runs of make pins
.. ({RUN_COMMAND}) {made}; edit the generator, not this file.

PD and TRIM inputs
==================

PD and the three TRIM pins are CMOS inputs referred to VIN, with no internal pull. The pin bench (tools/pins.py, deck benches/pins.sp) runs the whole regulator at {ILOAD * 1e6:g} uA from VIN {SUPPLIES[0]:g} and {SUPPLIES[1]:g} V at each corner of the limits file. With the regulator settled at code 0, each pin in turn is ramped from VSS to VIN in {RAMP * 1e3:g} ms through 10 kOhm, held, and ramped back, while the other pins stay at VSS. The figures below come from one run of that command ({made}). In that run ptat, vref and erramp were simulated extracted, and bias and pass as schematics.

1 Method
--------

A TRIM pin is judged on the tap it selects, read as the ratio of FB to VOUT, and PD on the PTAT current, read from a unit copy on PG. The switching level is the pin voltage at which that reading has moved half way between its two settled values, and the band edges are the lowest pin voltage at which it has moved a tenth of the way and the highest at which it is still a tenth short. The mid-level current is the highest rise of the input current that does not reach VOUT over the sweep, taken against its settled value for the pin's state. Samples in which the output current exceeds its settled value by more than {RECHARGE * 1e6:g} uA are left out, because the adaptive tail of the amplifier grows while VOUT is recharged after a code step. The pin source itself supplied at most {source:.2g} nA in these runs.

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
                             f"{found['low_edge']:.3f}", f"{found['high_edge']:.3f}", f"{found['current_ua']:.3g}",
                             f"{found['state_1v2']:.2f}", f"{found['current_1v2_ua']:.3g}"])
    out.append(table("Switching levels and mid-level current", [
        "pin", "corner", "VIN (V)", "rising (VIN)", "falling (VIN)", "band low (VIN)", "band high (VIN)",
        "mid-level (uA)", "moved at 1.2 V", "at 1.2 V (uA)"], rows))

    out.append("""
3 Recommended levels
--------------------

Each pin's recommended levels keep """ + f"{MARGIN:g}" + """ VIN outside its worst band edge over the corners and supplies, rounded outward to """ + f"{LEVEL_STEP:g}" + """ VIN, to cover mismatch and the corners between those simulated, neither of which this run includes. The worst mid-level current is the highest of the table above. The TRIM inputs are stacks of long, narrow devices that limit the current through a stage held between the rails, while PD keeps a full-strength buffer so that its edge stays fast, so a PD pin held between the rails draws far more.

""")
    rows = []
    summary = {}
    for pin in ["pd", "trim2", "trim1", "trim0"]:
        lows = [runs[corner][f"{pin}_low_edge_{supply_name(vin)}"] for corner in CORNERS for vin in SUPPLIES]
        highs = [runs[corner][f"{pin}_high_edge_{supply_name(vin)}"] for corner in CORNERS for vin in SUPPLIES]
        currents = [(runs[corner][f"{pin}_current_ua_{supply_name(vin)}"], corner, vin) for corner in CORNERS for vin in SUPPLIES]
        low, high = recommended(lows, highs)
        current, corner, vin = max(currents)
        summary[pin] = (low, high)
        rows.append([PIN_NAMES[pin], f"below {low:g} VIN", f"above {high:g} VIN", f"{current:.3g}", f"{corner}, {vin:g} V"])
    out.append(table("Recommended input levels", ["pin", "low", "high", "worst mid-level current (uA)", "where"], rows))
    trim_high = max(summary[pin][1] for pin in ("trim2", "trim1", "trim0"))
    out.append(f"""
With these levels a pin driven high from {LOGIC:g} V logic is within the recommended high level only up to VIN {LOGIC / trim_high:.2f} V for TRIM and {LOGIC / summary["pd"][1]:.2f} V for PD. Above that a level shifter to VIN is needed.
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
    return "".join(out)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(setting, vin):
    sweeps, pulse, stop = plan()
    name = f"pins_{supply_name(vin)}"
    wave = setting.folder / f"{name}.dat"
    ramps = {pin.upper(): pin_pwl(pin, vin, sweeps, pulse) for pin in PINS}
    text = spicerun.render("benches/pins.sp", setting, VIN=f"{vin:g}", ILOAD=f"{ILOAD:g}", STEP=STEP,
                           MAXSTEP=MAXSTEP, STOP=f"{stop:.9g}", WAVE=wave.name, VECTORS=VECTORS, **ramps)
    spicerun.simulate(text, setting.folder, name)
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
    parser.add_argument("--record", action="store_true", help="write doc/pins.rst from the runs in build/pins")
    parser.add_argument("--build", default=str(spicerun.ROOT / "build/pins"))
    parser.add_argument("--out", default=str(spicerun.ROOT / "doc/pins.rst"))
    args = parser.parse_args()
    try:
        if args.record:
            Path(args.out).write_text(record(args.build))
            print(f"wrote {args.out}")
        else:
            bench()
    except MeasureError as error:
        spicerun.fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
