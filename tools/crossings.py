#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py  crossing, mismatch and drawn-cell record from the runs
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = "signoff/crossings.toml"
FAILURE = re.compile(r"(?i)\berror\b|\bfail|timestep too small|dead|not settled|no gain crossing")


class RecordError(Exception):
    """A run folder or figure file that the record cannot be made from."""


# section titles and the failure list's wording, which the loop rewrite finds again
LOOP_TITLE = "3 Loop\n------\n"
TRIM_TITLE = "4 Trim\n------\n"
FAILURES_TITLE = "5 Failures\n----------\n\n"
MISMATCH_TITLE = "\n6 Mismatch\n----------\n"
FAILURES_FOUND = "The following crossing runs missed some or all of their figures, for the reason given.\n\n"
NO_FAILURES = "Every crossing run printed its figures.\n"
LOOP_COMMIT = re.compile(r"(?m)^(   \* - loop\n     - )[0-9a-f]{40}$")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Each table lists (figure, heading, format). A bench's figures at one corner
# come from one run folder; a corner without them is a failed run.

BLOCKS = [
    ("ptat_block", "PTAT", [
        ("ip_na",               "I_P (nA)",            "{:.2f}"),
        ("ip_slope_pct_per_v",  "I_P slope (%/V)",     "{:.3f}"),
        ("start_us",            "start (us)",          "{:.0f}"),
        ("block_na",            "block (nA)",          "{:.1f}"),
        ("pd_na",               "in PD (nA)",          "{:.4f}"),
    ]),
    ("vref_block", "reference", [
        ("vref_v",                  "VREF (V)",          "{:.4f}"),
        ("vref_error_pct",          "error (%)",         "{:.2f}"),
        ("vref_tc_ppm",             "drift (ppm/K)",     "{:.0f}"),
        ("vref_vin_slope_mv_per_v", "line (mV/V)",       "{:.2f}"),
        ("wake_us",                 "wake (us)",         "{:.0f}"),
    ]),
    ("erramp_block", "error amplifier", [
        ("gain_0",         "gain, 0",           "{:.0f}"),
        ("gain_20u",       "gain, 20 uA",       "{:.0f}"),
        ("pa_hz_0",        "pole, 0 (Hz)",      "{:.3g}"),
        ("pa_hz_20u",      "pole, 20 uA (Hz)",  "{:.3g}"),
        ("itail_na_20u",   "tail, 20 uA (nA)",  "{:.0f}"),
        ("offset_mv_1u",   "offset, 1 uA (mV)", "{:.2f}"),
        ("twake_us",       "wake (us)",         "{:.0f}"),
    ]),
    ("pass_block", "pass device and divider", [
        ("k_noload",         "K, 0",             "{:.0f}"),
        ("k_20ua",           "K, 20 uA",         "{:.0f}"),
        ("tail_20ua_ip",     "tail (I_P)",       "{:.1f}"),
        ("limit_ip",         "limit (I_P)",      "{:.1f}"),
        ("wake_ua",          "wake (uA)",        "{:.0f}"),
        ("ratio_error_pct",  "tap error (%)",    "{:.4f}"),
    ]),
]

LOOP = [
    ("margin_deg_0",     "margin, code 0 (deg)",  "{:.1f}"),
    ("margin_deg_4",     "margin, code 4 (deg)",  "{:.1f}"),
    ("margin_deg_7",     "margin, code 7 (deg)",  "{:.1f}"),
    ("vin_v_0",          "VIN, code 0 (V)",       "{:.3f}"),
    ("vin_v_4",          "VIN, code 4 (V)",       "{:.3f}"),
    ("vin_v_7",          "VIN, code 7 (V)",       "{:.3f}"),
    ("crossing_hz_4",    "crossing, code 4 (Hz)", "{:.3g}"),
    ("phase_margin_deg", "worst (deg)",           "{:.1f}"),
]

LOOP_RUN = "loop/spec/loop/"
LOOP_FOLDER = "_esr_0.1_iload_{load}"
LOOP_LOADS = [("0.0", "no load"), ("20u", "20 uA")]

TRIM = [
    ("trim_code",           "code",               "{:.0f}"),
    ("vout_searched_v",     "searched (V)",       "{:.4f}"),
    ("vout_min_v",          "lowest (V)",         "{:.4f}"),
    ("vout_max_v",          "highest (V)",        "{:.4f}"),
    ("untrimmed_error_pct", "untrimmed (%)",      "{:.2f}"),
]

# figure, heading, format, which end is worst
MISMATCH = [
    ("trim_code",           "code",                    "{:.2f}", "both"),
    ("vout_min_v",          "lowest trimmed VOUT (V)", "{:.4f}", "low"),
    ("vout_max_v",          "highest trimmed VOUT (V)","{:.4f}", "high"),
    ("untrimmed_error_pct", "untrimmed error (%)",     "{:.2f}", "magnitude"),
]

DRAWN = [
    ("ptat_block", [("ip_na", "I_P (nA)", "{:.3f}"), ("start_us", "start (us)", "{:.1f}"),
                    ("block_na", "block current (nA)", "{:.2f}")]),
    ("vref_block", [("vref_v", "VREF (V)", "{:.5f}"), ("vref_tc_ppm", "VREF drift (ppm/K)", "{:.1f}"),
                    ("wake_us", "VREF wake-up (us)", "{:.0f}")]),
    ("erramp_block", [("gain_1u", "gain at 1 uA", "{:.2f}"), ("pa_hz_0", "amplifier pole at 0 (Hz)", "{:.4g}"),
                      ("pa_hz_20u", "amplifier pole at 20 uA (Hz)", "{:.4g}"),
                      ("offset_mv_1u", "offset at 1 uA (mV)", "{:.3f}"), ("twake_us", "wake-up (us)", "{:.0f}")]),
]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_figures(path):
    """figures.csv rows (run, name, value) as {run: {name: value}}; a garbled row raises."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing; run its make target first")
    runs = {}
    with path.open(newline="") as handle:
        for number, row in enumerate(csv.reader(handle), 1):
            if len(row) != 3:
                raise RecordError(f"{path}:{number}: expected run,name,value, got {row}")
            run, name, text = row
            try:
                value = float(text)
            except ValueError:
                raise RecordError(f"{path}:{number}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: {name} is not finite")
            runs.setdefault(run, {})[name] = value
    if not runs:
        raise RecordError(f"{path}: holds no figure")
    return runs


def read_commit(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    commit = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise RecordError(f"{path}: '{commit}' is not a commit")
    return commit


def crossing_corners(config=ROOT / CROSSINGS):
    with open(config, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return [corner for corner in corners if corner["name"] != "tt"]


def only_once(text, marker):
    """Where the marker stands in the record; missing or repeated raises."""
    count = text.count(marker)
    if count != 1:
        raise RecordError(f"the record holds '{marker.strip()}' {count} times, expected once")
    return text.index(marker)


def failure_lines(folder):
    """Lines of a failed run's logs that say why, at most three.

    A run stopped by hand holds a file named stopped that says why.
    """
    stopped = Path(folder) / "stopped"
    if stopped.is_file():
        return [stopped.read_text().strip()]
    lines = []
    for log in sorted(Path(folder).glob("*.log")):
        lines += [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURE.search(line)]
    return lines[:3] or ["no error line in its logs"]


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def statistics(values, worst):
    """Mean, sample sigma and worst of a list; worst is low, high, magnitude or both."""
    if len(values) < 2:
        raise RecordError(f"{len(values)} values, at least 2 needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    if worst == "low":
        extreme = min(values)
    elif worst == "high":
        extreme = max(values)
    elif worst == "magnitude":
        extreme = max(values, key=abs)
    elif worst == "both":
        extreme = (min(values), max(values))
    else:
        raise RecordError(f"unknown worst '{worst}'")
    return mean, sigma, extreme


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def table(title, headings, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [headings] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def corner_table(title, label, runs, paths, corners, figures, failures):
    """One row per corner; a corner whose run missed any of the figures failed."""
    rows = []
    for corner in corners:
        found = runs.get(paths[corner], {})
        if not all(name in found for name, _, _ in figures):
            failures.append((label, corner, paths[corner]))
        rows.append([corner] + [form.format(found[name]) if name in found else "failed"
                                for name, _, form in figures])
    return table(title, ["corner"] + [heading for _, heading, _ in figures], rows)


def describe(corner):
    passives = corner.get("res", "typical")
    return [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives]


def loop_section(runs, names, failures):
    """Section 3, from its title to the next section's."""
    out = [LOOP_TITLE, "\nThe loop bench runs at 0 and 20 uA with 0.1 Ohm of ESR and prints the phase margin "
           "of codes 0, 4 and 7. Each code is judged at the corner's VIN, raised where the code's output would "
           "leave less than 0.25 V of headroom, and the VIN used is given.\n\n"]
    for load, load_text in LOOP_LOADS:
        paths = {corner: f"{LOOP_RUN}{corner}{LOOP_FOLDER.format(load=load)}" for corner in names}
        out.append(corner_table(f"Loop at {load_text}", f"loop at {load_text}", runs, paths, names, LOOP, failures))
        out.append("\n")
    return "".join(out)


def failure_line(folder, label, corner):
    reasons = failure_lines(folder) if Path(folder).is_dir() else ["no run folder"]
    return f"- {label} at {corner}: {'; '.join(reasons)}\n"


def failure_list(lines):
    """Section 5's text below its title."""
    return FAILURES_FOUND + "".join(lines) if lines else NO_FAILURES


def record(build, config=ROOT / CROSSINGS):
    build = Path(build)
    crossings = read_figures(build / "crossings/figures.csv")
    mismatch = read_figures(build / "mismatch/figures.csv")
    compare = read_figures(build / "compare/figures.csv")
    commits = {name: read_commit(build / name / "commit") for name in ("mismatch", "compare")}
    benches = [bench for bench, _, _ in BLOCKS] + ["loop", "trim"]
    bench_commits = {bench: read_commit(build / "crossings" / f"{bench}.commit") for bench in benches}
    corners = crossing_corners(config)
    names = [corner["name"] for corner in corners]
    failures = []
    out = []

    out.append(f""".. Generated by tools/crossings.py from the runs of make crossings, make mismatch
.. and make compare; edit the generator, not this file.

Crossings and mismatch
======================

The regulator's rows are judged at three corners (tt at 1.8 V and 27 C, slow_cold, fast_hot). The runs below add the corners between and beyond them, a larger mismatch sample of the trim, and the drawn cells against their schematics. None of them gates CI.

1 Crossing corners
------------------

The crossing runs (make crossings, configuration signoff/crossings.toml) simulate the schematics of all five blocks at the following corners.

""")
    out.append(table("Crossing corners", ["corner", "process", "VIN (V)", "temperature (C)", "passives"],
                     [describe(corner) for corner in corners]))

    out.append("\nEach bench ran at the commit below.\n\n")
    out.append(table("Commits of the crossing runs", ["bench", "commit"],
                     [[bench, bench_commits[bench]] for bench in benches]))

    out.append("\n2 Block figures\n---------------\n\n"
               "Each block bench drives its block from the real upstream blocks. A cell marked failed "
               "had no figure from its run, and section 5 gives the reason.\n\n")
    for bench, title, figures in BLOCKS:
        paths = {corner: f"{bench}/spec/{bench}/{corner}" for corner in names}
        out.append(corner_table(f"{title} ({bench})", bench, crossings, paths, names, figures, failures))
        out.append("\n")

    out.append(loop_section(crossings, names, failures))

    out.append(TRIM_TITLE + "\nThe trim bench searches the code at 1 uA and judges the output at every load "
               "and at VIN 1.5, 1.8 and 3.3 V, without mismatch.\n\n")
    paths = {corner: f"trim/spec/trim/{corner}" for corner in names}
    out.append(corner_table("Trim at the crossings", "trim", crossings, paths, names, TRIM, failures))

    out.append("\n" + FAILURES_TITLE)
    out.append(failure_list([failure_line(build / "crossings" / path, label, corner)
                             for label, corner, path in failures]))

    out.append(f"""{MISMATCH_TITLE}
The trim bench ran with 30 mismatch samples at tt and at slow_cold (make mismatch, configuration signoff/keireg.toml with the core extracted) at commit {commits['mismatch']}. CI runs 10 samples at each of the three corners. The worst value is the lowest for the lowest trimmed output, the highest for the highest, and the largest magnitude for the untrimmed error.

""")
    rows = []
    for corner in ("tt", "slow_cold"):
        samples = [figures for run, figures in mismatch.items() if run.startswith(f"{corner}/spec/trim/{corner}_sample_")]
        for name, heading, form, worst in MISMATCH:
            values = [figures[name] for figures in samples if name in figures]
            mean, sigma, extreme = statistics(values, worst)
            extreme_text = " to ".join(form.format(value) for value in extreme) if worst == "both" else form.format(extreme)
            rows.append([corner, heading, str(len(values)), form.format(mean), form.format(sigma), extreme_text])
    out.append(table("Trim with 30 mismatch samples", ["corner", "figure", "samples", "mean", "sigma", "worst"], rows))

    out.append(f"""
7 Drawn cells
-------------

The block benches of the three drawn cells ran at tt on the schematic (signoff/crossings.toml) and with the drawn cell extracted (signoff/keireg.toml), at commit {commits['compare']} (make compare).

""")
    rows = []
    for bench, figures in DRAWN:
        schematic = compare.get(f"schematic_{bench}/spec/{bench}/tt", {})
        extracted = compare.get(f"extracted_{bench}/spec/{bench}/tt", {})
        for name, heading, form in figures:
            rows.append([heading] + [form.format(run[name]) if name in run else "failed" for run in (schematic, extracted)])
    out.append(table("Drawn cells at tt", ["figure", "schematic", "extracted"], rows))

    out.append("""
8 PTAT probe
------------

The AC benches read I_P from the PTAT probe, a unit copy of the PTAT mirror on PG whose source and bulk are on VIN. The psrr_probe bench (make compare) runs the psrr deck with and without it, with the core extracted.

""")
    rows = []
    for corner in ("tt", "slow_cold", "fast_hot"):
        found = compare.get(f"psrr_probe/spec/psrr_probe/{corner}", {})
        rows.append([corner] + [f"{found[name]:.2f}" if name in found else "failed"
                                for name in ("psrr_probe_db", "psrr_no_probe_db", "probe_effect_db")])
    out.append(table("Supply rejection at 1 kHz and 20 uA", ["corner", "with probe (dB)", "without (dB)", "difference (dB)"], rows))
    return "".join(out)


# ------------------------------------------------------------------------------
# Loop alone
# ------------------------------------------------------------------------------
# A new loop run replaces section 3, the loop's commit and the loop's lines in
# section 5 of a written record. Every other section keeps the runs it was made
# from, which need not be in this build.

def rewrite_loop(text, build, config=ROOT / CROSSINGS):
    build = Path(build)
    figures = build / "crossings/figures.csv"
    runs = read_figures(figures)
    if not any(run.startswith(LOOP_RUN) for run in runs):
        raise RecordError(f"{figures}: holds no loop run")
    commit = read_commit(build / "crossings/loop.commit")
    names = [corner["name"] for corner in crossing_corners(config)]
    failures = []
    section = loop_section(runs, names, failures)

    # section 3
    start = only_once(text, LOOP_TITLE)
    stop = only_once(text, TRIM_TITLE)
    if stop < start:
        raise RecordError("the record's trim section comes before its loop section")
    text = text[:start] + section + text[stop:]

    # commit
    text, count = LOOP_COMMIT.subn(lambda match: match.group(1) + commit, text)
    if count != 1:
        raise RecordError(f"the record's commit table has {count} loop rows, expected one")

    # section 5
    start = only_once(text, FAILURES_TITLE) + len(FAILURES_TITLE)
    stop = only_once(text, MISMATCH_TITLE)
    body = text[start:stop]
    if body == NO_FAILURES:
        lines = []
    elif body.startswith(FAILURES_FOUND):
        lines = []
        for line in body[len(FAILURES_FOUND):].splitlines(keepends=True):
            if line.startswith("- "):
                lines.append(line)
            elif lines:
                lines[-1] += line
            else:
                raise RecordError(f"the record's failure list starts with '{line.strip()}'")
    else:
        raise RecordError("the record's failure section is neither a list nor its empty sentence")
    kept = [line for line in lines if not line.startswith("- loop at ")]
    trim = next((index for index, line in enumerate(kept) if line.startswith("- trim at ")), len(kept))
    loop = [failure_line(build / "crossings" / path, label, corner) for label, corner, path in failures]
    return text[:start] + failure_list(kept[:trim] + loop + kept[trim:]) + text[stop:]


def main():
    parser = argparse.ArgumentParser(description="Write the crossing and mismatch record.")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--out", default=str(ROOT / "doc/crossings.rst"))
    parser.add_argument("--loop", action="store_true",
                        help="rewrite only the loop section, its commit and its failures in the record at --out")
    args = parser.parse_args()
    try:
        if args.loop:
            out = Path(args.out)
            if not out.is_file():
                raise RecordError(f"{out}: missing, so there is no record to rewrite")
            text = rewrite_loop(out.read_text(), args.build)
        else:
            text = record(args.build)
    except RecordError as error:
        sys.exit(f"crossings.py: {error}")
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
