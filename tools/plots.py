#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  datasheet figures from a curves run
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from curves import loop_margin  # noqa: E402
from measure import MeasureError  # noqa: E402

RUN = "build/curves/spec/curves/tt"
MODEL = "build/model/spec/model/tt"
SIZE = (8.0, 5.0)
DPI = 100
RUN_KEYS = ("bench", "corner", "commit", "tree", "trim_code", "esr_ohm")
LOADS = [("0ua", "0 uA"), ("1ua", "1 uA"), ("20ua", "20 uA")]
LOAD_NAMES = dict(LOADS)
WAKEUP_LOADS = [("0ua", "0 uA"), ("20ua", "20 uA")]
COLOURS = {"0ua": "tab:blue", "1ua": "tab:orange", "20ua": "tab:green"}


class PlotError(RuntimeError):
    """A data file or run record that cannot be plotted."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_table(path, header):
    """Columns of a CSV file whose first row is exactly header; every value finite."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"{path}: unreadable ({error.strerror})") from None
    if not rows or rows[0] != list(header):
        raise PlotError(f"{path}: header {rows[0] if rows else 'missing'}, expected {list(header)}")
    if len(rows) < 3:
        raise PlotError(f"{path}: fewer than two data rows")
    columns = [[] for _ in header]
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise PlotError(f"{path}: line {number} has {len(row)} values, expected {len(header)}")
        for column, text in zip(columns, row):
            try:
                value = float(text)
            except ValueError:
                raise PlotError(f"{path}: line {number}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}: line {number}: non-finite value '{text}'")
            column.append(value)
    return columns


def read_run(folder):
    """The run record (bench, corner, commit) written by the curves bench."""
    path = Path(folder, "run.txt")
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: unreadable ({error.strerror})") from None
    record = {}
    for number, line in enumerate(text.splitlines(), start=1):
        key, equals, value = line.partition("=")
        if not equals or not key.strip() or not value.strip():
            raise PlotError(f"{path}: line {number} is not 'key = value'")
        record[key.strip()] = value.strip()
    missing = [key for key in RUN_KEYS if key not in record]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    if len(record["commit"]) != 40 or any(char not in "0123456789abcdef" for char in record["commit"]):
        raise PlotError(f"{path}: commit '{record['commit']}' is not a full hash")
    return record


def caption(record, folder):
    """One line naming the run: bench, corner, commit and folder."""
    tree = "" if record["tree"] == "clean" else f" ({record['tree']})"
    return (f"{record['bench']} bench, corner {record['corner']}, commit {record['commit'][:7]}{tree}, "
            f"trim code {record['trim_code']}, ESR {float(record['esr_ohm']) * 1e3:g} mOhm, {folder}")


def model_curves(folder, labels):
    """Model VOUT against VIN for each load that has a file, and a note for those missing."""
    found, absent = {}, []
    for label in labels:
        path = Path(folder, f"vout_vin_{label}.csv")
        if path.exists():
            found[label] = read_table(path, ["vin_v", "vout_v"])
        else:
            absent.append(label)
    if not absent:
        return found, None
    if not found:
        return found, f"model: not plotted, no vout_vin_*.csv in {folder}"
    return found, f"model: not plotted for {', '.join(LOAD_NAMES[label] for label in absent)}, no file in {folder}"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return fig, [row[0] for row in axes]


def finish(fig, title, run_line, path):
    fig.suptitle(title, fontsize=11)
    fig.text(0.01, 0.01, run_line, fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def plot_vout_vin(curves, model, model_note, run_line, path):
    fig, (axis,) = figure()
    for label, name in LOADS:
        vin, vout = curves[label]
        axis.plot(vin, vout, color=COLOURS[label], label=name)
        if label in model:
            axis.plot(*model[label], color=COLOURS[label], linestyle="--", label=f"{name}, model")
    if model_note:
        axis.plot([], [], linestyle="--", color="0.5", label=model_note)
    axis.set_xlabel("VIN (V)")
    axis.set_ylabel("VOUT (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    return finish(fig, "VOUT against VIN, falling ramp", run_line, path)


def plot_wakeup(curves, run_line, path):
    fig, (upper, lower) = figure(2)
    # the two outputs nearly coincide, so the first is drawn wider beneath the second
    for (label, name), width in zip(WAKEUP_LOADS, (3.0, 1.2)):
        time, vout, current = curves[label]
        upper.plot(time, vout, color=COLOURS[label], linewidth=width, label=name)
        lower.plot(time, current, color=COLOURS[label], linewidth=width, label=name)
    upper.set_ylabel("VOUT (V)")
    lower.set_ylabel("input current (uA)")
    lower.set_xlabel("time from PD release (ms)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    return finish(fig, "Wake-up from PD release", run_line, path)


def plot_loop(curves, margins, run_line, path):
    fig, (upper, lower) = figure(2)
    for label, name in LOADS:
        frequency, magnitude, phase = curves[label]
        crossing, margin = margins[label]
        text = f"{name}, {margin:.0f} deg at {crossing:.0f} Hz"
        upper.semilogx(frequency, magnitude, color=COLOURS[label], label=text)
        lower.semilogx(frequency, phase, color=COLOURS[label], label=text)
    upper.axhline(0, color="0.5", linewidth=0.8)
    lower.axhline(-180, color="0.5", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.grid(True, which="both", alpha=0.3)
    upper.legend(fontsize=8)
    return finish(fig, "Loop gain at FB", run_line, path)


def plot_psrr(curve, run_line, path):
    fig, (axis,) = figure()
    frequency, rejection = curve
    axis.semilogx(frequency, rejection, color=COLOURS["20ua"], label="20 uA")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    return finish(fig, "Supply rejection, VIN to VOUT", run_line, path)


def plot_vout_temp(curve, run_line, path):
    fig, (axis,) = figure()
    temp, vout = curve
    axis.plot(temp, vout, marker="o", color=COLOURS["1ua"], label="1.8 V, 1 uA")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VOUT (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    return finish(fig, "Trimmed VOUT against temperature, code from the 27 C search", run_line, path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def plot_all(run, model, out):
    """Read every file of the run first, then write the five PNGs; returns the paths and the model note."""
    record = read_run(run)
    run_line = caption(record, run)
    vout_vin = {label: read_table(Path(run, f"vout_vin_{label}.csv"), ["vin_v", "vout_v"]) for label, _ in LOADS}
    wakeup = {label: read_table(Path(run, f"wakeup_{label}.csv"), ["time_ms", "vout_v", "input_ua"])
              for label, _ in WAKEUP_LOADS}
    loop = {label: read_table(Path(run, f"loop_{label}.csv"), ["frequency_hz", "magnitude_db", "phase_deg"])
            for label, _ in LOADS}
    margins = {label: loop_margin(*columns) for label, columns in loop.items()}
    psrr = read_table(Path(run, "psrr_20ua.csv"), ["frequency_hz", "rejection_db"])
    vout_temp = read_table(Path(run, "vout_temp.csv"), ["temp_c", "vout_v"])
    model_data, model_note = model_curves(model, [label for label, _ in LOADS])

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = [
        plot_vout_vin(vout_vin, model_data, model_note, run_line, out / "vout_vin.png"),
        plot_wakeup(wakeup, run_line, out / "wakeup.png"),
        plot_loop(loop, margins, run_line, out / "loop.png"),
        plot_psrr(psrr, run_line, out / "psrr.png"),
        plot_vout_temp(vout_temp, run_line, out / "vout_temp.png"),
    ]
    return paths, model_note


def main():
    parser = argparse.ArgumentParser(description="Plot a curves run into PNG figures.")
    parser.add_argument("--run", default=RUN, help=f"curves run folder (default {RUN})")
    parser.add_argument("--model", default=MODEL, help=f"model run folder with vout_vin_*.csv (default {MODEL})")
    parser.add_argument("--out", default="doc", help="folder for the PNGs (default doc)")
    args = parser.parse_args()
    try:
        paths, model_note = plot_all(args.run, args.model, args.out)
    except (PlotError, MeasureError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    if model_note:
        print(f"plots.py: {model_note}", file=sys.stderr)
    for path in paths:
        print(f"{path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
