#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# acbench.py  small-signal benches from a settled operating point
# ------------------------------------------------------------------------------
"""Run the loop or psrr deck around an operating point taken from a transient.

The PTAT core has a stable zero-current state, and ngspice's operating point
search lands in it. The regulator is therefore started from a supply ramp and
settled in a transient first; every node voltage at its end becomes a .nodeset
of the small-signal deck, whose operating point then converges to the live
state. The deck prints the PTAT current, which must show a running core.
"""

import argparse
import os
import sys
from pathlib import Path

import spicerun
from measure import MeasureError, parse_values

SETTLE_STOP = 15e-3
SAVE_WINDOW = 20e-6
ALIVE_NA = 1.0

BENCHES = {
    "loop": ("benches/loop.sp", ["phase_margin_deg"]),
    "psrr": ("benches/psrr.sp", ["psrr_1k_db", "ip_na"]),
}


def read_ascii_raw(path):
    """Node voltages at the last point of an ngspice ASCII raw file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    variables = [lines[start + index].split() for index in range(count)]
    body = " ".join(lines[values_at:]).split()
    points = len(body) // (count + 1)
    if points < 1 or len(body) != points * (count + 1):
        raise MeasureError(f"{path}: {len(body)} numbers do not make whole points of {count} variables")
    last = body[(points - 1) * (count + 1) + 1:]
    voltages = {}
    for (_, name, kind), word in zip(variables, last):
        if kind == "voltage":
            node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            voltages[node] = float(word)
    if not voltages:
        raise MeasureError(f"{path}: holds no node voltage")
    return voltages


def nodeset_lines(voltages):
    """A .nodeset line per node, leaving out device-internal nodes."""
    lines = [f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items()) if "#" not in node]
    return "\n".join(["* settled node voltages", *lines]) + "\n"


def settle(setting, load, esr):
    raw = setting.folder / "settled.raw"
    text = spicerun.render(
        "benches/settle.sp", setting, ILOAD=load, ESR=esr, BIT2=1, BIT1=0, BIT0=0,
        STOP=f"{SETTLE_STOP:.9g}", SAVE_FROM=f"{SETTLE_STOP - SAVE_WINDOW:.9g}", RAW=raw.name)
    spicerun.simulate(text, setting.folder, "settle")
    nodeset = setting.folder / "settled.nodeset"
    nodeset.write_text(nodeset_lines(read_ascii_raw(raw)))
    return nodeset


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args()
    try:
        setting = spicerun.Setting()
        if args.bench == "loop":
            load, esr = os.environ.get("SIGNOFF_ILOAD"), os.environ.get("SIGNOFF_ESR")
            if load is None or esr is None:
                raise MeasureError("SIGNOFF_ILOAD and SIGNOFF_ESR must be set; the phase margin row names both")
        else:
            load, esr = "20u", "0.1"
        template, wanted = BENCHES[args.bench]
        nodeset = settle(setting, load, esr)
        text = spicerun.render(template, setting, NODESET=nodeset, ILOAD=load, ESR=esr)
        output = spicerun.simulate(text, setting.folder, args.bench)
        values = parse_values(output, wanted)
        if "ip_na" in values and values["ip_na"] < ALIVE_NA:
            raise MeasureError(f"PTAT current {values['ip_na']:.3g} nA at the operating point: the core is dead")
        for name in wanted:
            print(f"{name} = {values[name]:.6g}")
    except MeasureError as error:
        spicerun.fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
