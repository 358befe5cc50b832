#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# runtime.py  simulation time by bench from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path


class RuntimeRecordError(Exception):
    """A run folder or CI time file that the table cannot be made from."""


# ------------------------------------------------------------------------------
# One ngspice run
# ------------------------------------------------------------------------------
# Every deck, signoff's run.sp and each deck a command bench writes, is written
# just before its ngspice starts, and its log once it has ended. Each ngspice
# runs on one thread, so the time between the two is its CPU time as long as the
# machine is not loaded past its cores.

def deck_seconds(deck):
    """Seconds from writing a deck to writing its log beside it."""
    log = deck.with_suffix(".log")
    if not log.is_file():
        raise RuntimeRecordError(f"{deck}: no log beside it, so the run did not end")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise RuntimeRecordError(f"{deck}: its log is older than the deck")
    return seconds


def bench_of(deck, run):
    """(configuration, kind, name) of a deck under build/signoff/CONFIG/."""
    parts = deck.relative_to(run).parts
    if len(parts) >= 5 and parts[1] == "spec":
        return parts[0], "bench", parts[2]
    if len(parts) >= 8 and parts[1] == "faults" and parts[3] == "run" and parts[4] == "spec":
        return parts[0], "fault", f"{parts[2]} ({parts[5]})"
    raise RuntimeRecordError(f"{deck}: not in a bench or fault run folder")


def bench_seconds(run):
    """Summed deck seconds and deck count for each bench and fault under run."""
    run = Path(run)
    if not run.is_dir():
        raise RuntimeRecordError(f"{run}: missing")
    totals = {}
    for deck in sorted(run.rglob("*.sp")):
        if "spec" not in deck.relative_to(run).parts:
            continue
        key = bench_of(deck, run)
        seconds, count = totals.get(key, (0.0, 0))
        totals[key] = (seconds + deck_seconds(deck), count + 1)
    if not totals:
        raise RuntimeRecordError(f"{run}: no simulation decks")
    return totals


# ------------------------------------------------------------------------------
# The whole CI run
# ------------------------------------------------------------------------------
# .ci/run writes its wall time and the output of bash's times: the shell's own
# user and system time, then those of every child it waited for.

CLOCK = re.compile(r"(\d+)m([\d.]+)s")


def read_ci_times(path):
    """Wall seconds, cores and CPU seconds (user plus system of every child) of .ci/run."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeRecordError(f"{path}: missing")
    counts, clocks = {}, []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in ("wall", "cores"):
            try:
                counts[words[0]] = float(words[1])
            except (IndexError, ValueError):
                raise RuntimeRecordError(f"{path}: garbled line '{line}'") from None
        elif line.strip():
            pair = CLOCK.findall(line)
            if len(pair) != 2:
                raise RuntimeRecordError(f"{path}: garbled times line '{line}'")
            clocks.append(sum(int(minutes) * 60 + float(seconds) for minutes, seconds in pair))
    if set(counts) != {"wall", "cores"} or len(clocks) != 2:
        raise RuntimeRecordError(f"{path}: needs a wall line, a cores line and the two lines of times")
    return counts["wall"], int(counts["cores"]), clocks[0] + clocks[1]


# CI's budget: a run of at most this much CPU time still ends within CI's
# 120 minutes on 2 cores, and the wall limit holds for 8 cores.
WALL_LIMIT_MINUTES = 25
WALL_LIMIT_CORES = 8
CPU_LIMIT_MINUTES = 150


def budget_sentence(wall, cores, cpu):
    """Whether the run kept CI's wall and CPU limits, as a sentence."""
    wall_limit = f"{WALL_LIMIT_MINUTES} minutes on {WALL_LIMIT_CORES} cores"
    cpu_limit = f"{CPU_LIMIT_MINUTES} CPU-minutes"
    missed = []
    if cores == WALL_LIMIT_CORES and wall > WALL_LIMIT_MINUTES * 60:
        missed.append(wall_limit)
    if cpu > CPU_LIMIT_MINUTES * 60:
        missed.append(cpu_limit)
    unjudged = "" if cores == WALL_LIMIT_CORES else f" The wall limit holds for {WALL_LIMIT_CORES} cores and was not judged on {cores}."
    if missed:
        return f"It missed CI's limit of {' and '.join(missed)} (signoff/pending, ci_time).{unjudged}"
    kept = cpu_limit if unjudged else f"{wall_limit} and {cpu_limit}"
    return f"It kept CI's limit of {kept}.{unjudged}"


def table_rows(totals):
    """Rows of configuration, kind, bench, decks and minutes, longest first."""
    rows = sorted(totals.items(), key=lambda item: -item[1][0])
    return [[config, kind, name, str(count), f"{seconds / 60:.1f}"] for (config, kind, name), (seconds, count) in rows]


# ------------------------------------------------------------------------------
# README
# ------------------------------------------------------------------------------

README_START = "<!-- time: generated by tools/runtime.py -->"
README_END = "<!-- end of generated time -->"


def readme_block(build):
    """The README's time table from the CI run in build."""
    build = Path(build)
    commit_file = build / "signoff.commit"
    if not commit_file.is_file():
        raise RuntimeRecordError(f"{commit_file}: missing")
    commit = commit_file.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise RuntimeRecordError(f"{commit_file}: '{commit}' is not a commit")
    wall, cores, cpu = read_ci_times(build / "ci_times.txt")
    totals = bench_seconds(build / "signoff")
    simulated = sum(seconds for seconds, _ in totals.values())
    intro = (f"The table is generated by tools/runtime.py from the CI run at commit {commit[:7]}. "
             f".ci/run took {wall / 60:.1f} minutes on {cores} cores and {cpu / 60:.1f} CPU-minutes in all "
             f"(user and system time of every process it started, as bash's times gives it). "
             f"{budget_sentence(wall, cores, cpu)} "
             f"A bench's time is the time from writing each of its decks to writing the deck's log, summed over "
             f"corners, samples and decks, {simulated / 60:.1f} minutes in all. Each ngspice runs on one thread, so "
             f"this is its CPU time where no more runs shared the machine than it has cores. Where more did (the "
             f"model and slow-PD benches run decks side by side beside signoff's own jobs), the deck times stretch "
             f"and their sum can exceed the CPU time above, which also holds pip, pytest, the layout, DRC, LVS, "
             f"extraction and signoff itself.")
    rows = table_rows(totals)
    lines = ["| Configuration | Kind | Bench | Decks | Minutes |", "|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return intro + "\n\n" + "\n".join(lines)


def replace_block(text, block):
    """The text with the block between the time markers replaced."""
    if text.count(README_START) != 1 or text.count(README_END) != 1 or text.index(README_START) > text.index(README_END):
        raise RuntimeRecordError("the README needs one pair of time markers in order")
    head, rest = text.split(README_START)
    _, tail = rest.split(README_END)
    return f"{head}{README_START}\n{block}\n{README_END}{tail}"


def main():
    parser = argparse.ArgumentParser(description="CPU time by bench of the CI run, into the README.")
    parser.add_argument("--build", default="build", help="build folder of the CI run")
    parser.add_argument("--readme", default="README.md", help="README to update")
    args = parser.parse_args()
    try:
        block = readme_block(args.build)
        readme = Path(args.readme)
        if not readme.is_file():
            raise RuntimeRecordError(f"{readme}: missing")
        readme.write_text(replace_block(readme.read_text(), block))
    except RuntimeRecordError as error:
        sys.exit(f"runtime.py: {error}")
    print(f"wrote the time table of {args.readme}")


if __name__ == "__main__":
    main()
