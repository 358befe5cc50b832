# ------------------------------------------------------------------------------
# test_harvester.py  measurements and record of the harvester bench
# ------------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import harvester
from measure import MeasureError

CASES = Path(__file__).parent / "cases"
SETTLE_MS = 10 * math.log(50)


def cycle():
    return harvester.read_waves(CASES / "harvester_cycle.dat")


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def test_cycle_gives_its_known_figures():
    figures = harvester.judge(*cycle())
    assert figures["first_release_s"] == pytest.approx(2.0, abs=1e-5)
    assert figures["first_regulation_ms"] == pytest.approx(SETTLE_MS, rel=1e-3)
    assert figures["vout_final_v"] == pytest.approx(1.2)
    # windows 2 to 4.5, 6 to 7.5 and 8.61 to 10 s, less the settling, on a 10 ms grid
    assert figures["regulation_s"] == pytest.approx(5.312, abs=0.01)
    assert figures["regulation_pct"] == pytest.approx(53.12, abs=0.1)
    assert (figures["pd_releases"], figures["pd_assertions"], figures["pd_cycles"]) == (3, 2, 2)


def test_cycle_charges_are_input_less_load():
    figures = harvester.judge(*cycle())
    assert figures["cycle1_input_uc"] == pytest.approx(7.25, rel=1e-3)
    assert figures["cycle1_lost_uc"] == pytest.approx(0.75, rel=1e-3)
    assert figures["cycle2_input_uc"] == pytest.approx(3.95, rel=1e-3)
    assert figures["cycle2_lost_uc"] == pytest.approx(0.45, rel=1e-3)
    assert figures["charge_lost_max_uc"] == pytest.approx(0.75, rel=1e-3)


def test_cycle_skips_the_burst_during_wake_up():
    figures = harvester.judge(*cycle())
    assert figures["bursts_in_regulation"] == 3
    assert figures["vout_burst_min_v"] == pytest.approx(1.18)
    assert figures["burst_droop_mv"] == pytest.approx(20.0, abs=0.01)


def test_run_without_release_fails():
    time, waves = cycle()
    waves["pd"] = waves["vin"].copy()
    with pytest.raises(MeasureError, match="never released"):
        harvester.judge(time, waves)


def test_run_with_one_release_has_no_cycle():
    time, waves = cycle()
    keep = time < 5.0
    with pytest.raises(MeasureError, match="no PD cycle"):
        harvester.judge(time[keep], {name: wave[keep] for name, wave in waves.items()})


def test_output_that_never_settles_fails():
    time, waves = cycle()
    waves["vout"] = waves["vout"] * np.where(time > 2.0, 1 + 0.05 * np.sin(time * 40), 1.0)
    with pytest.raises(MeasureError):
        harvester.judge(time, waves)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        harvester.read_waves(CASES / "harvester_garbled.dat")


def test_waveform_missing_a_vector_fails():
    with pytest.raises(MeasureError, match="expected 6 vectors"):
        harvester.read_waves(CASES / "harvester_five_vectors.dat")


def test_missing_waveform_fails():
    with pytest.raises(MeasureError):
        harvester.read_waves(CASES / "harvester_absent.dat")


def test_nan_sample_fails():
    time, waves = cycle()
    waves["load"][100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        harvester.judge(time, waves)


# ------------------------------------------------------------------------------
# Pieces
# ------------------------------------------------------------------------------

def test_pd_edges_tell_release_from_assertion():
    time = np.linspace(0, 3, 301)
    vin = np.full_like(time, 2.0)
    pd = np.where((time > 1.0) & (time <= 2.0), 0.0, 2.0)
    releases, assertions = harvester.pd_edges(time, vin, pd)
    assert releases == pytest.approx([1.005], abs=1e-6)
    assert assertions == pytest.approx([2.005], abs=1e-6)


def test_pd_is_read_against_half_of_vin():
    time = np.linspace(0, 2, 201)
    vin = np.full_like(time, 2.0)
    # 0.6 VIN is asserted and 0.4 VIN released; a 1 V threshold would call both released
    pd = np.where(time < 1.0, 1.2, 0.8)
    releases, assertions = harvester.pd_edges(time, vin, pd)
    assert len(releases) == 1 and not assertions
    assert list(harvester.asserted([2.0, 2.0], [1.2, 0.8])) == [True, False]


def test_bursts_drop_the_cut_ones():
    time = np.linspace(0, 1, 1001)
    # one burst runs into the start and one past the end
    high = (time < 0.1) | ((time >= 0.3) & (time < 0.5)) | ((time >= 0.7) & (time < 0.9)) | (time > 0.95)
    found = harvester.bursts(time, np.where(high, 21e-6, 1e-6), 11e-6)
    assert len(found) == 2
    assert np.ravel(found) == pytest.approx([0.2995, 0.4995, 0.6995, 0.8995], abs=1e-6)


def test_burst_minimum_in_either_order():
    time = np.linspace(0, 1, 1001)
    vin, pd = np.full_like(time, 2.0), np.zeros_like(time)
    windows = [(0.2, 0.3), (0.6, 0.7)]
    for deep, shallow in ((0.2, 0.6), (0.6, 0.2)):
        vout = np.full_like(time, 1.2)
        vout[(time > deep) & (time < deep + 0.1)] = 1.18
        vout[(time > shallow) & (time < shallow + 0.1)] = 1.19
        lowest, count = harvester.burst_minimum(time, vin, vout, pd, windows, 1.2)
        assert (lowest, count) == (pytest.approx(1.18), 2)


def test_burst_in_pd_is_not_counted():
    time = np.linspace(0, 1, 1001)
    vin = np.full_like(time, 2.0)
    pd = np.where(time > 0.5, 2.0, 0.0)
    vout = np.where(time > 0.5, 0.0, 1.2)
    lowest, count = harvester.burst_minimum(time, vin, vout, pd, [(0.2, 0.3), (0.6, 0.7)], 1.2)
    assert (lowest, count) == (pytest.approx(1.2), 1)


def test_no_burst_in_regulation_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError, match="no load burst"):
        harvester.burst_minimum(time, np.full_like(time, 2.0), np.zeros_like(time), np.zeros_like(time),
                                [(0.2, 0.3)], 1.2)


def test_charge_of_a_ramp():
    time = np.linspace(0, 4, 401)
    assert harvester.charge(time, time, 0.0, 2.0) == pytest.approx(2.0)
    assert harvester.charge(time, time, 1.005, 3.005) == pytest.approx(4.01)


def test_charge_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="outside"):
        harvester.charge(time, time, 0.5, 2.0)
    with pytest.raises(MeasureError, match="outside"):
        harvester.charge(time, time, 0.8, 0.2)


def test_largest_loss_in_either_order():
    assert harvester.largest_loss([(5.0, 0.9), (4.0, 0.4)]) == 0.9
    assert harvester.largest_loss([(4.0, 0.4), (5.0, 0.9)]) == 0.9
    with pytest.raises(MeasureError):
        harvester.largest_loss([])


def test_regulation_time_counts_only_released_in_band():
    time = np.linspace(0, 10, 10001)
    vin = np.full_like(time, 2.0)
    pd = np.where((time > 2) & (time < 6), 0.0, 2.0)
    vout = np.where((time > 3) & (time < 8), 1.2, 0.0)
    assert harvester.regulation_time(time, vin, vout, pd, 1.2) == pytest.approx(3.0, abs=0.002)


def test_unequal_waveforms_fail():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="matching"):
        harvester.pd_edges(time, time, time[:-1])


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def run_folder(tmp_path, case, wave=True):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    if wave:
        shutil.copy(CASES / "harvester_cycle.dat", folder / harvester.WAVE)
    doc = tmp_path / "doc"
    doc.mkdir()
    return folder, doc


def test_record_names_its_run(tmp_path):
    folder, doc = run_folder(tmp_path, "harvester_run")
    assert harvester.write_record(folder, doc) == 0
    head = (doc / "harvester.rst").read_text().splitlines()[:3]
    assert "Generated by tools/harvester.py --record" in head[0]
    assert "signoff sim signoff/keireg.toml harvester --corner tt --out build/harvester" in head[1]
    assert "corner tt" in head[2] and "0123456789abcdef0123456789abcdef01234567" in head[2]
    picture = doc / "harvester.png"
    assert 0 < picture.stat().st_size < 100_000


def test_record_lists_each_cycle(tmp_path):
    folder, doc = run_folder(tmp_path, "harvester_run")
    harvester.write_record(folder, doc)
    text = (doc / "harvester.rst").read_text()
    assert "   * - 2\n     - 6\n     - 3.95\n     - 0.45" in text


def test_record_of_a_failed_run_says_so(tmp_path):
    folder, doc = run_folder(tmp_path, "harvester_failed", wave=False)
    (doc / "harvester.png").write_text("stale")
    assert harvester.write_record(folder, doc) == 1
    assert "timestep too small" in (doc / "harvester.rst").read_text()
    assert not (doc / "harvester.png").exists()


def test_record_without_figures_or_failure_fails(tmp_path):
    folder, doc = run_folder(tmp_path, "harvester_run", wave=False)
    (folder / "figures.txt").unlink()
    assert harvester.write_record(folder, doc) == 1
    assert "did not finish" in (doc / "harvester.rst").read_text()


def test_record_without_commit_fails(tmp_path):
    folder, doc = run_folder(tmp_path, "harvester_no_commit")
    with pytest.raises(MeasureError, match="commit"):
        harvester.write_record(folder, doc)
    assert not (doc / "harvester.rst").exists()


def test_record_with_garbled_figure_fails(tmp_path):
    folder, doc = run_folder(tmp_path, "harvester_figures_garbled")
    with pytest.raises(MeasureError, match="regulation_s"):
        harvester.write_record(folder, doc)
