#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# psrr_probe.py  supply rejection with and without the PTAT probe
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
PTAT_PROBE = re.compile(r"(?m)^[XV]mon\s.*\n")
PTAT_PROBE_CURRENT = "@n.xmon.nsg13_hv_pmos[ids]"
# I_P without the PTAT probe, from a cascoded copy in bias, which is never drawn
CORE_CURRENT = "@n.xbias.xncas_src.nsg13_hv_pmos[ids]"
AGREEMENT_DB = 0.5


def probe_text(text, monitor):
    """The probe's body without its cell includes, and without the PTAT probe
    (Xmon, Vmon) unless monitor is set."""
    text = CELLS.sub("", text)
    if monitor:
        return text
    text, count = PTAT_PROBE.subn("", text)
    if count != 2:
        raise MeasureError(f"{PROBE}: expected the PTAT probe's two lines (Xmon, Vmon), found {count}")
    return text


def deck(psrr, probe, header, netlist, vdd, monitor):
    """The psrr deck on signoff's header and netlist, the probe inlined."""
    if PROBE_LINE not in psrr:
        raise MeasureError(f"{PSRR}: no line '{PROBE_LINE}'")
    if PTAT_PROBE_CURRENT not in psrr:
        raise MeasureError(f"{PSRR}: the PTAT probe current {PTAT_PROBE_CURRENT} is not read")
    if not monitor:
        psrr = psrr.replace(PTAT_PROBE_CURRENT, CORE_CURRENT)
    title, body = psrr.split("\n", 1)
    top = f'{title}\n.include "{header}"\n.param vdd={vdd:g}\n.include "{netlist}"\n'
    return top + body.replace(PROBE_LINE, probe_text(probe, monitor))


def effect(with_probe_db, without_probe_db):
    """Rejection lost to the PTAT probe, in dB; positive when the probe lowers it."""
    return without_probe_db - with_probe_db


def main():
    try:
        setting = spicerun.Setting()
        psrr = Path(ROOT, PSRR).read_text()
        probe = Path(ROOT, PROBE).read_text()
        rejection = {}
        for name, monitor in (("with_probe", True), ("without_probe", False)):
            text = deck(psrr, probe, setting.header, setting.netlist, setting.vdd, monitor)
            output = spicerun.simulate(text, setting.folder, name)
            rejection[name] = parse_values(output, ["psrr_1k_db"])["psrr_1k_db"]
        lost = effect(rejection["with_probe"], rejection["without_probe"])
        print(f"psrr_probe_db = {rejection['with_probe']:.4f}")
        print(f"psrr_no_probe_db = {rejection['without_probe']:.4f}")
        print(f"probe_effect_db = {lost:.4f}")
        if abs(lost) > AGREEMENT_DB:
            raise MeasureError(f"the PTAT probe moves the rejection by {lost:.2f} dB, more than {AGREEMENT_DB} dB")
    except MeasureError as error:
        spicerun.fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
