#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# harvester.py  model charge-and-PD cycle on a storage capacitor
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import model
import spicerun
import trim
from measure import MeasureError, read_wrdata, settle_time

ROOT = spicerun.ROOT
RUN = "build/harvester/spec/harvester/tt"
CONFIG = "signoff/keireg.toml"
BENCH = "harvester"
WAVE = "harvester.dat"
VECTORS = ["vin", "vout", "pd", "input", "load", "harvest"]

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

# storage and charger
STORAGE = 47e-6
CUTOFF = 3.29
CUTOFF_WIDTH = 0.005

# harvester phases: start in s, current in uA (bright, dark, dim)
LIGHT = [(0.0, 20.0), (12.0, 0.0), (40.0, 2.0)]
LIGHT_EDGE = 1e-3

# supervisor
RELEASE = 1.8
ASSERT = 1.5
LATCH_WIDTH = 1e-3
LATCH_GAIN = 1e-6
LATCH_CAP = 10e-12
PD_SOURCE = 1e3

# sensor node load
BASE_LOAD = 1e-6
BURST_LOAD = 20e-6
BURST_WIDTH = 10e-3
BURST_PERIOD = 100e-3
BURST_DELAY = 50e-3
ESR = 0.1

# PD pin threshold as a share of VIN
PD_TRIP = 0.5

# run, at least POINTS steps
STOP = 90.0
POINTS = 90_000
MAX_STEP = STOP / POINTS
STEP = MAX_STEP
BAND = 0.02


def light_pwl(phases=LIGHT, stop=STOP, edge=LIGHT_EDGE):
    """PWL of the harvester current in uA, stepping between phases in edge."""
    points = [(phases[0][0], phases[0][1])]
    for (_, before), (start, after) in zip(phases, phases[1:]):
        points += [(start, before), (start + edge, after)]
    points.append((stop, phases[-1][1]))
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def deck_fields(card, code):
    return {
        "MODEL": card, "LIGHT": light_pwl(), "CUTOFF": CUTOFF, "CUTOFF_WIDTH": CUTOFF_WIDTH,
        "CSTORE": f"{STORAGE:.9g}", "RELEASE": RELEASE, "ASSERT": ASSERT, "HYSTERESIS": f"{RELEASE - ASSERT:.9g}",
        "LATCH_GAIN": LATCH_GAIN, "LATCH_WIDTH": LATCH_WIDTH, "LATCH_CAP": LATCH_CAP, "PD_SOURCE": PD_SOURCE,
        "BURST_DELAY": BURST_DELAY, "BURST_WIDTH": BURST_WIDTH, "BURST_PERIOD": BURST_PERIOD,
        "BASE_LOAD": BASE_LOAD, "BURST_LOAD": BURST_LOAD, "ESR": ESR,
        "STEP": f"{STEP:.9g}", "STOP": f"{STOP:.9g}", "MAX_STEP": f"{MAX_STEP:.9g}", "WAVE": WAVE, **trim.ties(code),
    }


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def check_waves(time, *signals):
    """Matching, finite, time-ordered samples, two or more."""
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.size < 2 or any(signal.size != time.size for signal in signals):
        raise MeasureError(f"need two or more matching samples, got {[time.size] + [s.size for s in signals]}")
    if not all(np.all(np.isfinite(column)) for column in (time, *signals)):
        raise MeasureError("non-finite sample in the waveforms")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, signals


def crossing_time(time, signal, index):
    """Time at which signal passes zero between samples index and index + 1."""
    a, b = signal[index], signal[index + 1]
    if a == b:
        return float(time[index])
    return float(time[index] + (time[index + 1] - time[index]) * a / (a - b))


def asserted(vin, pd):
    """PD state as the macro reads it, against a share of VIN."""
    return np.asarray(pd) >= PD_TRIP * np.asarray(vin)


def pd_edges(time, vin, pd):
    """Release and assertion times of PD, read at input level."""
    time, (vin, pd) = check_waves(time, vin, pd)
    margin = pd - PD_TRIP * vin
    state = margin >= 0
    releases, assertions = [], []
    for index in np.nonzero(state[:-1] != state[1:])[0]:
        (releases if state[index] else assertions).append(crossing_time(time, margin, index))
    return releases, assertions


def regulation_windows(releases, assertions, stop):
    """(release, next assertion or stop) for every release."""
    windows = []
    for release in releases:
        later = [when for when in assertions if when > release]
        windows.append((release, min(later) if later else stop))
    return windows


def final_value(time, vout, load, start, stop, threshold):
    """Median output at base load over the second half of one regulation window."""
    time, (vout, load) = check_waves(time, vout, load)
    keep = (time >= (start + stop) / 2) & (time <= stop) & (load < threshold)
    if not np.any(keep):
        raise MeasureError(f"no base-load sample between {(start + stop) / 2:g} and {stop:g} s")
    return float(np.median(vout[keep]))


def first_regulation(time, vout, start, stop, final, band=BAND):
    """Delay from start until VOUT stays within band of final, up to stop."""
    time, (vout,) = check_waves(time, vout)
    keep = time <= stop
    if np.count_nonzero(keep & (time >= start)) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    try:
        return settle_time(time[keep], vout[keep], start, final, band)
    except MeasureError as error:
        raise MeasureError(f"the output never regulates after the release at {start:g} s ({error})") from None


def in_band(vout, final, band=BAND):
    return np.abs(np.asarray(vout) - final) <= band * abs(final)


def regulation_time(time, vin, vout, pd, final, band=BAND):
    """Time with PD released and VOUT within band of final; a transition interval counts half."""
    time, (vin, vout, pd) = check_waves(time, vin, vout, pd)
    inside = (in_band(vout, final, band) & ~asserted(vin, pd)).astype(float)
    return float(np.sum(np.diff(time) * (inside[:-1] + inside[1:]) / 2))


def bursts(time, load, threshold):
    """(start, end) of every whole burst, where the load current exceeds threshold."""
    time, (load,) = check_waves(time, load)
    margin = load - threshold
    high = margin > 0
    starts, ends = [], []
    for index in np.nonzero(high[:-1] != high[1:])[0]:
        (ends if high[index] else starts).append(crossing_time(time, margin, index))
    if ends and (not starts or ends[0] < starts[0]):
        ends = ends[1:]
    return list(zip(starts, ends))


def burst_minimum(time, vin, vout, pd, windows, final, band=BAND):
    """Lowest VOUT over the bursts that begin in regulation; also their count."""
    time, (vin, vout, pd) = check_waves(time, vin, vout, pd)
    released = ~asserted(vin, pd)
    lowest, count = math.inf, 0
    for start, end in windows:
        keep = (time >= start) & (time <= end)
        if not np.any(keep) or not np.all(released[keep]):
            continue
        if not in_band(np.interp(start, time, vout), final, band):
            continue
        lowest = min(lowest, float(np.min(vout[keep])))
        count += 1
    if count == 0:
        raise MeasureError("no load burst began in regulation")
    return lowest, count


def charge(time, current, start, stop):
    """Integral of current from start to stop, both inside the run."""
    time, (current,) = check_waves(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"charge window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inner], [np.interp(stop, time, current)]))
    return float(np.sum(np.diff(points) * (values[:-1] + values[1:]) / 2))


def cycle_charges(time, input_current, load_current, releases):
    """Input charge and charge lost (input less load) from each release to the next."""
    if len(releases) < 2:
        raise MeasureError(f"{len(releases)} PD release(s), so no PD cycle is complete")
    cycles = []
    for start, stop in zip(releases, releases[1:]):
        drawn = charge(time, input_current, start, stop)
        cycles.append((drawn, drawn - charge(time, load_current, start, stop)))
    return cycles


def largest_loss(cycles):
    if not cycles:
        raise MeasureError("no PD cycle to judge")
    return max(lost for _, lost in cycles)


def read_waves(path):
    """Time and the named vectors of the bench's wrdata file."""
    time, columns = read_wrdata(path, len(VECTORS))
    return time, dict(zip(VECTORS, columns))


def judge(time, waves):
    """Every figure of one run from its waveforms."""
    vin, vout, pd, input_current, load_current, harvest = (waves[name] for name in VECTORS)
    time, _ = check_waves(time, vin, vout, pd, input_current, load_current, harvest)
    stop = float(time[-1])
    releases, assertions = pd_edges(time, vin, pd)
    if not releases:
        raise MeasureError("PD was never released, so the output never regulates")
    windows = regulation_windows(releases, assertions, stop)
    threshold = BASE_LOAD + BURST_LOAD / 2
    final = final_value(time, vout, load_current, *windows[0], threshold)
    delay = first_regulation(time, vout, *windows[0], final)
    regulating = regulation_time(time, vin, vout, pd, final)
    lowest, count = burst_minimum(time, vin, vout, pd, bursts(time, load_current, threshold), final)
    cycles = cycle_charges(time, input_current, load_current, releases)
    figures = {
        "first_release_s": releases[0],
        "first_regulation_ms": delay * 1e3,
        "vout_final_v": final,
        "regulation_s": regulating,
        "regulation_pct": regulating / (stop - time[0]) * 100,
        "pd_releases": len(releases),
        "pd_assertions": len(assertions),
        "pd_cycles": len(cycles),
    }
    for number, (drawn, lost) in enumerate(cycles, start=1):
        figures[f"cycle{number}_start_s"] = releases[number - 1]
        figures[f"cycle{number}_input_uc"] = drawn * 1e6
        figures[f"cycle{number}_lost_uc"] = lost * 1e6
    figures["charge_lost_max_uc"] = largest_loss(cycles) * 1e6
    figures["bursts_in_regulation"] = count
    figures["vout_burst_min_v"] = lowest
    figures["burst_droop_mv"] = (final - lowest) * 1e3
    figures["vout_before_release_v"] = float(np.max(vout[time <= releases[0]]))
    figures["vin_max_v"] = float(np.max(vin))
    figures["input_peak_ua"] = float(np.max(input_current)) * 1e6
    figures["run_s"] = stop
    figures["time_points"] = time.size
    return figures


# ------------------------------------------------------------------------------
# Run record
# ------------------------------------------------------------------------------

def run_command(folder, corner):
    """The signoff command that made a run folder OUT/spec/harvester/CORNER."""
    folder = Path(folder).resolve()
    if folder.name != corner or folder.parent.name != BENCH or folder.parent.parent.name != "spec":
        raise MeasureError(f"{folder} is not a signoff folder of the {BENCH} bench at {corner}")
    out = folder.parent.parent.parent
    try:
        out = out.relative_to(ROOT)
    except ValueError:
        pass
    return f"signoff sim {CONFIG} {BENCH} --corner {corner} --out {out}"


def write_pairs(path, pairs):
    Path(path).write_text("".join(f"{key} = {value}\n" for key, value in pairs))


def read_pairs(path):
    """'key = value' lines of a record file, in order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: unreadable ({error.strerror})") from None
    pairs = {}
    for number, line in enumerate(text.splitlines(), start=1):
        key, equals, value = line.partition("=")
        if not equals or not key.strip() or not value.strip():
            raise MeasureError(f"{path}: line {number} is not 'key = value'")
        pairs[key.strip()] = value.strip()
    return pairs


def setup_pairs():
    return [
        ("storage_f", f"{STORAGE:.9g}"), ("cutoff_v", CUTOFF), ("cutoff_width_v", CUTOFF_WIDTH),
        ("light_s_ua", ", ".join(f"{start:g} {current:g}" for start, current in LIGHT)),
        ("release_v", RELEASE), ("assert_v", ASSERT), ("latch_width_v", LATCH_WIDTH),
        ("latch_tau_s", f"{LATCH_CAP / LATCH_GAIN:.9g}"), ("pd_source_ohm", PD_SOURCE),
        ("base_load_a", BASE_LOAD), ("burst_load_a", BURST_LOAD), ("burst_width_s", BURST_WIDTH),
        ("burst_period_s", BURST_PERIOD), ("burst_delay_s", BURST_DELAY), ("esr_ohm", ESR),
        ("stop_s", STOP), ("max_step_s", MAX_STEP), ("band", BAND),
    ]


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

RUN_KEYS = ["bench", "corner", "command", "commit", "tree"] + [key for key, _ in setup_pairs()]
PLOT_BINS = 1500
FIGURE_SIZE = (8.0, 6.0)
DPI = 100

# figure name: meaning, unit
FIGURE_NOTES = {
    "trim_code": ("trim code held from the search", ""),
    "first_release_s": ("first PD release after the charge from empty", "s"),
    "first_regulation_ms": ("from the first release until VOUT stays within 2 % of its final value", "ms"),
    "vout_final_v": ("VOUT at 1 uA, median over the second half of the first regulation", "V"),
    "regulation_s": ("time with PD released and VOUT within 2 % of final", "s"),
    "regulation_pct": ("the same as a share of the run", "%"),
    "pd_releases": ("PD releases", ""),
    "pd_assertions": ("PD assertions", ""),
    "pd_cycles": ("complete cycles, each from one release to the next", ""),
    "charge_lost_max_uc": ("largest charge lost in one cycle", "uC"),
    "bursts_in_regulation": ("load bursts that began in regulation", ""),
    "vout_burst_min_v": ("lowest VOUT during those bursts", "V"),
    "burst_droop_mv": ("final VOUT less that lowest value", "mV"),
    "vout_before_release_v": ("highest VOUT before the first release", "V"),
    "vin_max_v": ("highest storage voltage", "V"),
    "input_peak_ua": ("highest regulator input current (wake-up inrush)", "uA"),
    "run_s": ("simulated time", "s"),
    "time_points": ("time points written by ngspice", ""),
}


def read_record(folder):
    """Run record, figures and failure message of one run folder."""
    folder = Path(folder)
    run = read_pairs(folder / "run.txt")
    missing = [key for key in RUN_KEYS if key not in run]
    if missing:
        raise MeasureError(f"{folder / 'run.txt'}: no {', '.join(missing)}")
    if len(run["commit"]) != 40 or any(char not in "0123456789abcdef" for char in run["commit"]):
        raise MeasureError(f"{folder / 'run.txt'}: commit '{run['commit']}' is not a full hash")
    failure, figures = None, {}
    if (folder / "failure.txt").exists():
        failure = read_pairs(folder / "failure.txt").get("failure")
        if not failure:
            raise MeasureError(f"{folder / 'failure.txt'}: no failure line")
    elif (folder / "figures.txt").exists():
        for name, text in read_pairs(folder / "figures.txt").items():
            try:
                figures[name] = float(text)
            except ValueError:
                raise MeasureError(f"{folder / 'figures.txt'}: {name} = '{text}' is not a number") from None
            if not math.isfinite(figures[name]):
                raise MeasureError(f"{folder / 'figures.txt'}: {name} is not finite")
        absent = [name for name in FIGURE_NOTES if name not in figures]
        if absent:
            raise MeasureError(f"{folder / 'figures.txt'}: no {', '.join(absent)}")
    else:
        failure = "the run left neither figures nor a failure message, so it did not finish"
    return run, figures, failure


def run_line(run, folder):
    tree = "" if run["tree"] == "clean" else f" ({run['tree']})"
    return f"{run['command']}\ncorner {run['corner']}, commit {run['commit'][:10]}{tree}, run folder {folder}"


def envelope(time, signal, bins=PLOT_BINS):
    """Lowest and highest sample of each time bin, interleaved, for plotting."""
    edges = np.searchsorted(time, np.linspace(time[0], time[-1], bins + 1)[:-1])
    edges = np.unique(edges)
    low, high = np.minimum.reduceat(signal, edges), np.maximum.reduceat(signal, edges)
    where = time[edges]
    return np.repeat(where, 2), np.column_stack((low, high)).ravel()


def plot(folder, run, path, shown):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, waves = read_waves(Path(folder) / WAVE)
    state = asserted(waves["vin"], waves["pd"]).astype(float)
    fig, axes = plt.subplots(4, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True,
                             gridspec_kw={"height_ratios": [3, 3, 1, 3]})
    vin_axis, vout_axis, pd_axis, current_axis = axes
    vin_axis.plot(*envelope(time, waves["vin"]), color="tab:blue", linewidth=0.8)
    for level in (float(run["release_v"]), float(run["assert_v"])):
        vin_axis.axhline(level, color="0.5", linewidth=0.6, linestyle="--")
    vin_axis.set_ylabel("VIN (V)")
    vout_axis.plot(*envelope(time, waves["vout"]), color="tab:green", linewidth=0.8)
    vout_axis.set_ylabel("VOUT (V)")
    pd_axis.plot(*envelope(time, state), color="tab:red", linewidth=0.8)
    pd_axis.set_yticks([0, 1], ["off", "PD"])
    pd_axis.set_ylim(-0.2, 1.2)
    current_axis.plot(*envelope(time, waves["input"] * 1e6), color="tab:orange", linewidth=0.6,
                      label="regulator input")
    current_axis.plot(*envelope(time, waves["harvest"] * 1e6), color="tab:purple", linewidth=0.8,
                      label="harvester")
    # the wake-up inrush would flatten everything else, so it runs off the top
    top = 1.5 * max(float(run["base_load_a"]) + float(run["burst_load_a"]), float(np.max(waves["harvest"]))) * 1e6
    current_axis.set_ylim(-0.05 * top, top)
    current_axis.set_ylabel("current (uA)")
    current_axis.set_xlabel("time (s)")
    current_axis.legend(fontsize=7, loc="upper center")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    fig.suptitle(f"keireg model on a harvester-charged {float(run['storage_f']) * 1e6:g} uF store", fontsize=11)
    fig.text(0.01, 0.01, run_line(run, shown), fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *[f"     - {cell}".rstrip() for cell in row[1:]]]
    return "\n".join(lines) + "\n"


def number(value):
    return f"{int(value)}" if value == int(value) else f"{value:.4g}"


def setup_section(run):
    storage = float(run["storage_f"])
    base, burst = float(run["base_load_a"]), float(run["burst_load_a"])
    width, period = float(run["burst_width_s"]), float(run["burst_period_s"])
    average = base + burst * width / period
    release, assertion = float(run["release_v"]), float(run["assert_v"])
    ride = storage * (float(run["cutoff_v"]) + 0.01 - assertion) / average
    phases = [part.split() for part in run["light_s_ua"].split(",")]
    light = ", ".join(f"{float(current):g} uA from {float(start):g} s" for start, current in phases)
    rows = [
        ["storage capacitor", f"{storage * 1e6:g} uF, ideal, empty at the start"],
        ["harvester", light],
        ["charger cut-off", f"{float(run['cutoff_v']):g} V, {float(run['cutoff_width_v']) * 1e3:g} mV wide"],
        ["supervisor", f"released above {release:g} V, asserted below {assertion:g} V"],
        ["PD drive", f"VIN or 0 V through {float(run['pd_source_ohm']) / 1e3:g} kOhm, "
                     f"latch time constant {float(run['latch_tau_s']) * 1e6:g} us"],
        ["load", f"{base * 1e6:g} uA, plus {burst * 1e6:g} uA for {width * 1e3:g} ms every "
                 f"{period * 1e3:g} ms from {float(run['burst_delay_s']) * 1e3:g} ms, 1 us edges"],
        ["output capacitor", f"100 nF with {float(run['esr_ohm']) * 1e3:g} mOhm ESR"],
        ["transient", f"{float(run['stop_s']):g} s from rest, maximum step {float(run['max_step_s']) * 1e3:g} ms, "
                      "gear, the configuration's tolerances"],
    ]
    return f"""1 Set-up
--------

The model instance (``Ndut VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg_va``) takes its card from the block decks and the trim search that the same command runs at the corner. The bench around it is listed below.

{list_table("Bench", ["element", "value"], rows)}
The storage capacitor is a {storage * 1e6:g} uF ceramic part, a usual size for a small indoor harvester. A burst takes {burst * width * 1e6:.2g} uC from it, which is {burst * width / storage * 1e3:.1f} mV. The load averages {average * 1e6:.2g} uA, so the store carries it for about {ride:.0f} s from the cut-off down to the assert level, less the share of the regulator's own current, and the dark spell and several PD cycles fit in one run. A 100 uF part would double every charge and run-down time and the run with them. Leakage and the ceramic's loss of capacitance under bias are not modelled.

The harvester is a current source with three phases. The bright phase ({phases[0][1]} uA, about 60 uW at 3 V) stands for a small indoor solar cell in office light and charges the store from empty to the cut-off. The dark phase lets the node run the store down to the assert level. The dim phase delivers less than the node's average, so the node cycles between PD and regulation. The phases last seconds instead of hours, because every charge and run-down time scales with the store. The charger stops at the cut-off through a tanh term in the source, as a harvester's overvoltage stop does.

The supervisor is a latch of a B-source and a capacitor whose threshold moves with its own state, so PD snaps at each trip. The XSPICE hysteresis block was not used because its output ramps across its input window, which on a storage voltage rising at a few tens of millivolts a second would stretch the PD edge over tens of milliseconds. The load folds back below 0.15 V, as unpowered logic does, and falls to zero at 0 V.

Charge lost in a PD cycle is the regulator's input charge less the load's charge, from one PD release to the next. The output capacitor is discharged at both ends of that window, so its charge is neither lost nor delivered twice, and the difference is what the regulator consumed: its own current and the divider while regulating, the output charge that PD drains through the divider, and its PD current. The input charge of each cycle is listed too, but it is mostly the load's own.
"""


def results_section(figures, failure):
    if failure:
        return f"""2 Results
---------

The run failed, so it has no figures: {failure}
"""
    rows = [[name, number(figures[name]), unit, meaning] for name, (meaning, unit) in FIGURE_NOTES.items()]
    cycles = int(figures["pd_cycles"])
    cycle_rows = []
    for index in range(1, cycles + 1):
        names = [f"cycle{index}_{kind}" for kind in ("start_s", "input_uc", "lost_uc")]
        absent = [name for name in names if name not in figures]
        if absent:
            raise MeasureError(f"figures.txt: no {', '.join(absent)}")
        cycle_rows.append([str(index), *(f"{figures[name]:.4g}" for name in names)])
    early = figures["vout_before_release_v"]
    note = (f" Before the first release VOUT follows VIN up to {early:.2g} V, because the model's PD input, "
            "read against half of VIN, cannot hold the pass device off while VIN is a few hundred millivolts."
            if early > 0.01 else "")
    return f"""2 Results
---------

The run printed the following figures.{note}

{list_table("Figures", ["figure", "value", "unit", "meaning"], rows)}
Each complete PD cycle gave the charges below.

{list_table("PD cycles", ["cycle", "release (s)", "input charge (uC)", "charge lost (uC)"], cycle_rows)}"""


def record_text(run, figures, failure, folder, plotted):
    figure = (".. figure:: harvester.png\n\n   VIN, VOUT, PD state and input currents of the run; "
              "the wake-up inrush runs off the current axis.\n" if plotted else
              "No figure was made, because the run left no waveform.\n")
    tree = "with local changes" if run["tree"] != "clean" else "clean"
    return f""".. Generated by tools/harvester.py --record from {folder},
.. run as {run['command']}
.. at corner {run['corner']}, commit {run['commit']} ({tree}); edit the generator, not this file.

Harvester cycle on the model
============================

The keireg model was run on a storage capacitor that a harvester charges from empty, with a supervisor on PD and a sensor node's bursts on VOUT. The run was ``{run['command']}`` at corner {run['corner']}, commit {run['commit']} ({tree}), run folder {folder}. Only the Verilog-A model was simulated, at this one corner. The transistor netlist was not, because a run of minutes of simulated time is out of its reach, and no other corner was run.

{setup_section(run)}
{results_section(figures, failure)}
3 Waveforms
-----------

{figure}"""


def write_record(folder, doc):
    """doc/harvester.rst and doc/harvester.png from one run; non-zero when the run failed."""
    folder, doc = Path(folder), Path(doc)
    run, figures, failure = read_record(folder)
    try:
        shown = folder.resolve().relative_to(ROOT)
    except ValueError:
        shown = folder
    picture = doc / "harvester.png"
    plotted = (folder / WAVE).exists()
    if plotted:
        plot(folder, run, picture, shown)
    else:
        picture.unlink(missing_ok=True)
    (doc / "harvester.rst").write_text(record_text(run, figures, failure, shown, plotted))
    if failure:
        print(f"{Path(sys.argv[0]).name}: the run failed: {failure}", file=sys.stderr)
        return 1
    return 0


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench():
    setting = spicerun.Setting()
    folder = setting.folder
    for stale in ("figures.txt", "failure.txt", WAVE):
        (folder / stale).unlink(missing_ok=True)
    commit, tree = spicerun.commit_record()
    write_pairs(folder / "run.txt", [
        ("bench", BENCH), ("corner", setting.corner), ("command", run_command(folder, setting.corner)),
        ("commit", commit), ("tree", tree), *setup_pairs()])
    try:
        params, _, code = model.extract(setting)
        text = spicerun.render("benches/harvester.sp", setting, **deck_fields(model.model_card(params), code))
        spicerun.simulate(text, folder, "harvester")
        figures = {"trim_code": code, **judge(*read_waves(folder / WAVE))}
    except MeasureError as error:
        write_pairs(folder / "failure.txt", [("failure", str(error).replace("\n", " "))])
        raise
    lines = [(name, f"{value:.6g}") for name, value in figures.items()]
    write_pairs(folder / "figures.txt", lines)
    for name, value in lines:
        print(f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", nargs="?", const=RUN, metavar="RUN",
                        help=f"write doc/harvester.rst and doc/harvester.png from a run folder (default {RUN})")
    parser.add_argument("--doc", default="doc", help="folder of the record and the figure")
    arguments = parser.parse_args()
    try:
        if arguments.record:
            return write_record(Path(arguments.record), Path(arguments.doc))
        bench()
    except MeasureError as error:
        spicerun.fail(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
