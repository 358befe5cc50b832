# ------------------------------------------------------------------------------
# test_psrr_probe.py  psrr deck with and without the PTAT probe
# ------------------------------------------------------------------------------

import pytest

import psrr_probe
from measure import MeasureError

PROBE = """* probe
.include circuits/ptat.spice
.include circuits/pass.spice
Xptat VIN 0 PDI PDB PG PC ptat
Xmon    monitor PG VIN VIN sg13_hv_pmos w=2u l=10u
Vmon    monitor 0 0
"""

PSRR = """title line
.param iload=20u
.include benches/regulator_probe.inc
.control
let ip_na = @n.xmon.nsg13_hv_pmos[ids] * 1e9
.endc
"""


def test_probe_without_ptat_probe_drops_both_lines_and_the_cells():
    text = psrr_probe.probe_text(PROBE, monitor=False)
    assert "Xmon" not in text and "Vmon" not in text
    assert "circuits/" not in text
    assert "Xptat" in text


def test_probe_with_ptat_probe_keeps_it():
    text = psrr_probe.probe_text(PROBE, monitor=True)
    assert "Xmon" in text and "Vmon" in text


def test_probe_missing_a_ptat_probe_line_fails():
    with pytest.raises(MeasureError):
        psrr_probe.probe_text(PROBE.replace("Vmon", "Vother"), monitor=False)


def test_deck_reads_the_core_current_without_ptat_probe():
    text = psrr_probe.deck(PSRR, PROBE, "/h.lib", "/n.spice", 1.8, monitor=False)
    assert text.startswith("title line\n.include \"/h.lib\"\n.param vdd=1.8\n.include \"/n.spice\"\n")
    assert psrr_probe.CORE_CURRENT in text and psrr_probe.PTAT_PROBE_CURRENT not in text
    assert ".include benches/" not in text


def test_deck_without_probe_include_fails():
    with pytest.raises(MeasureError):
        psrr_probe.deck(PSRR.replace(".include benches/regulator_probe.inc", ""), PROBE, "h", "n", 1.8, monitor=True)


def test_effect_sign_and_size():
    assert psrr_probe.effect(31.9, 41.4) == pytest.approx(9.5)
    assert psrr_probe.effect(41.4, 31.9) == pytest.approx(-9.5)
