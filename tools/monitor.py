#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# monitor.py  supply rejection with and without the PTAT monitor
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import spicerun
from measure import MeasureError, parse_values

ROOT = spicerun.ROOT
PSRR = "benches/psrr.sp"
PROBE = "benches/regulator_probe.inc"
PROBE_LINE = f".include {PROBE}"
CELLS = re.compile(r"(?m)^\.include\s+circuits/\S+\s*\n")
MONITOR = re.compile(r"(?m)^[XV]mon\s.*\n")
MONITOR_CURRENT = "@n.xmon.nsg13_hv_pmos[ids]"
# I_P without the monitor, from a cascoded copy in bias, which is never drawn
CORE_CURRENT = "@n.xbias.xncas_src.nsg13_hv_pmos[ids]"
AGREEMENT_DB = 0.5


def probe_text(text, monitor):
    """The probe's body without its cell includes, and without the monitor if asked."""
    text = CELLS.sub("", text)
    if monitor:
        return text
    text, count = MONITOR.subn("", text)
    if count != 2:
        raise MeasureError(f"{PROBE}: expected the monitor's two lines (Xmon, Vmon), found {count}")
    return text


def deck(psrr, probe, header, netlist, vdd, monitor):
    """The psrr deck on signoff's header and netlist, the probe inlined."""
    if PROBE_LINE not in psrr:
        raise MeasureError(f"{PSRR}: no line '{PROBE_LINE}'")
    if MONITOR_CURRENT not in psrr:
        raise MeasureError(f"{PSRR}: the monitor current {MONITOR_CURRENT} is not read")
    if not monitor:
        psrr = psrr.replace(MONITOR_CURRENT, CORE_CURRENT)
    title, body = psrr.split("\n", 1)
    top = f'{title}\n.include "{header}"\n.param vdd={vdd:g}\n.include "{netlist}"\n'
    return top + body.replace(PROBE_LINE, probe_text(probe, monitor))


def effect(with_monitor_db, without_monitor_db):
    """Rejection lost to the monitor, in dB; positive when the monitor lowers it."""
    return without_monitor_db - with_monitor_db


def main():
    try:
        setting = spicerun.Setting()
        psrr = Path(ROOT, PSRR).read_text()
        probe = Path(ROOT, PROBE).read_text()
        rejection = {}
        for name, monitor in (("with_monitor", True), ("without_monitor", False)):
            text = deck(psrr, probe, setting.header, setting.netlist, setting.vdd, monitor)
            output = spicerun.simulate(text, setting.folder, name)
            rejection[name] = parse_values(output, ["psrr_1k_db"])["psrr_1k_db"]
        lost = effect(rejection["with_monitor"], rejection["without_monitor"])
        print(f"psrr_monitor_db = {rejection['with_monitor']:.4f}")
        print(f"psrr_no_monitor_db = {rejection['without_monitor']:.4f}")
        print(f"monitor_effect_db = {lost:.4f}")
        if abs(lost) > AGREEMENT_DB:
            raise MeasureError(f"the monitor moves the rejection by {lost:.2f} dB, more than {AGREEMENT_DB} dB")
    except MeasureError as error:
        spicerun.fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
