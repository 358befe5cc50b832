import shutil
from pathlib import Path

import numpy as np
import pytest

import pins
from measure import MeasureError

CASES = Path(__file__).parent / "cases"
VIN = 3.3


def pwl_wave(text, time):
    numbers = [float(word) for word in text.split()]
    return np.interp(time, numbers[0::2], numbers[1::2])


def switched(level, sweep, time, rise_at, fall_at):
    """0/1 state of a pin with its own thresholds on the way up and down, as shares of VIN."""
    state = np.zeros_like(time)
    going_up = (time >= sweep.rise) & (time < sweep.fall)
    going_down = (time >= sweep.fall) & (time <= sweep.end)
    state[going_up] = (level[going_up] >= rise_at * VIN).astype(float)
    state[going_down] = (level[going_down] >= fall_at * VIN).astype(float)
    return state


def synthetic(rise_at=0.46, fall_at=0.40, peak=2e-6):
    """Waveforms of a run whose pins switch at known levels and draw a known dome of current."""
    sweeps, pulse, stop = pins.plan()
    fine = np.arange(pulse - 1e-6, pulse + 2 * pins.EDGE + pins.PULSE + 2e-6, 10e-9)
    time = np.union1d(np.arange(0.0, stop, 1e-6), fine)
    wave = {"time": time, "vin": np.full_like(time, VIN), "output": np.full_like(time, pins.ILOAD)}
    ratio = np.full_like(time, 0.4748)
    monitor = np.full_like(time, 20e-9)
    ground = np.full_like(time, 0.2e-6)
    for pin in pins.PINS:
        level = pwl_wave(pins.pin_pwl(pin, VIN, sweeps, pulse), time)
        wave[pin] = level
        wave[f"{pin}_source"] = np.full_like(time, 1e-12)
        sweep = sweeps[pin]
        inside = (time >= sweep.rise) & (time <= sweep.end)
        state = switched(level, sweep, time, rise_at, fall_at)
        ground[inside] += peak * np.exp(-((level[inside] / VIN - 0.5) / 0.1) ** 2)
        if pin == "pd":
            monitor[inside] *= 1 - state[inside]
        else:
            ratio[inside] -= 0.02 * state[inside]
    pd_level = wave["pd"]
    wave["pdi"] = np.interp(time - 0.2e-6, time, pd_level)
    wave["pdb"] = VIN - np.interp(time - 0.3e-6, time, pd_level)
    wave["vout"] = np.full_like(time, 1.05)
    wave["fb"] = ratio * wave["vout"]
    wave["monitor"] = monitor
    wave["supply"] = ground + wave["output"] + monitor
    return wave, sweeps, pulse


# ------------------------------------------------------------------------------
# Crossings and shares
# ------------------------------------------------------------------------------

def test_crossing_interpolates_both_directions():
    time = np.linspace(0.0, 2.0, 201)
    signal = np.where(time < 1.0, time, 2.0 - time)
    assert pins.crossing(time, signal, 0.3, 0.0, 2.0, True) == pytest.approx(0.3)
    assert pins.crossing(time, signal, 0.3, 0.0, 2.0, False) == pytest.approx(1.7)


def test_crossing_missing_raises():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="does not rise"):
        pins.crossing(time, time, 2.0, 0.0, 1.0, True)
    with pytest.raises(MeasureError, match="no samples"):
        pins.crossing(time, time, 0.5, 2.0, 3.0, True)


def test_share_runs_from_low_to_high_state():
    assert pins.share(np.array([0.47, 0.46, 0.45]), 0.47, 0.45) == pytest.approx([0.0, 0.5, 1.0])
    with pytest.raises(MeasureError, match="no switching"):
        pins.share(np.array([1.0]), 0.5, 0.5)


def test_average_over_window_before_stop():
    time = np.linspace(0.0, 1.0, 1001)
    assert pins.average(time, time, 1.0, width=0.5) == pytest.approx(0.75)
    with pytest.raises(MeasureError, match="outside"):
        pins.average(time, time, 0.2, width=0.5)


# ------------------------------------------------------------------------------
# Current
# ------------------------------------------------------------------------------

def test_worst_excess_skips_recharge_only():
    sweep = pins.Sweep(1e-3)
    time = np.linspace(0.0, sweep.end, 20001)
    output = np.full_like(time, 10e-6)
    extra = np.zeros_like(time)
    middle = sweep.rise + pins.RAMP / 2
    extra[np.abs(time - middle) < 50e-6] = 0.4e-6
    recharge = np.abs(time - (middle + 0.5e-3)) < 20e-6
    extra[recharge] = 3e-6
    output[recharge] = 200e-6
    assert pins.worst_excess(time, extra, output, sweep) == pytest.approx(0.4e-6)
    output[recharge] = 10e-6
    assert pins.worst_excess(time, extra, output, sweep) == pytest.approx(3e-6)


def test_excess_blends_settled_values_with_the_state():
    sweep = pins.Sweep(1e-3)
    time = np.linspace(0.0, sweep.end, 20001)
    moved = ((time > sweep.high) & (time < sweep.low)).astype(float)
    ground = 1e-6 * (1 - moved)
    ground[np.abs(time - sweep.high) < 10e-6] += 0.3e-6
    extra = pins.excess(time, ground, moved, sweep)
    assert np.max(extra) == pytest.approx(0.3e-6, rel=0.05)
    assert np.min(extra) == pytest.approx(0.0, abs=1e-12)


def test_edge_delay_waits_for_the_later_line():
    time = np.linspace(0.0, 4e-6, 4001)
    follows = np.where(time > 1.5e-6, VIN, 0.0)
    opposes = np.where(time > 2.5e-6, 0.0, VIN)
    supply = np.full_like(time, VIN)
    lines = [(follows, True), (opposes, False)]
    assert pins.edge_delay(time, lines, supply, 1e-6, True) == pytest.approx(1.5e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        pins.edge_delay(time, lines, supply, 1e-6, False)


# ------------------------------------------------------------------------------
# Whole judgement on a synthetic run
# ------------------------------------------------------------------------------

def test_judge_known_levels_and_current():
    wave, sweeps, pulse = synthetic(rise_at=0.46, fall_at=0.40, peak=2e-6)
    figures = pins.judge(wave, sweeps, pulse)
    for pin in pins.PINS:
        assert figures[f"{pin}_rise"] == pytest.approx(0.46, abs=0.002)
        assert figures[f"{pin}_fall"] == pytest.approx(0.40, abs=0.002)
        assert figures[f"{pin}_low_edge"] == pytest.approx(0.40, abs=0.002)
        assert figures[f"{pin}_high_edge"] == pytest.approx(0.46, abs=0.002)
        assert figures[f"{pin}_current_ua"] == pytest.approx(2.0, rel=0.05)
        assert figures[f"{pin}_state_1v2"] == pytest.approx(0.0)
    assert figures["ip_na"] == pytest.approx(20.0)
    assert figures["pd_on_us"] == pytest.approx(0.3 + pins.EDGE / 2 * 1e6, abs=0.01)


def test_judge_dead_core_fails():
    wave, sweeps, pulse = synthetic()
    wave["monitor"] = wave["monitor"] * 0.0
    with pytest.raises(MeasureError, match="dead"):
        pins.judge(wave, sweeps, pulse)


def test_judge_tap_moving_the_wrong_way_fails():
    wave, sweeps, pulse = synthetic()
    wave["fb"] = 2 * 0.4748 * wave["vout"] - wave["fb"]
    with pytest.raises(MeasureError, match="tap ratio"):
        pins.judge(wave, sweeps, pulse)


def test_read_wave_wrong_vector_count_fails():
    with pytest.raises(MeasureError, match="expected 16 vectors"):
        pins.read_wave(CASES / "pins_three_vectors.dat")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_recommended_known_answer_in_either_order():
    assert pins.recommended([0.45, 0.41], [0.47, 0.52]) == (0.30, 0.65)
    assert pins.recommended([0.41, 0.45], [0.52, 0.47]) == (0.30, 0.65)


def test_recommended_without_room_fails():
    with pytest.raises(MeasureError, match="no room"):
        pins.recommended([0.1], [0.95])
    with pytest.raises(MeasureError):
        pins.recommended([], [0.5])


def case_run(folder, tmp_path):
    """A copy of a case run; its logs are kept as NAME.log.txt because git ignores
    *.log, and the copy gets their real names back."""
    copy = tmp_path / folder
    if (CASES / folder).is_dir():
        shutil.copytree(CASES / folder, copy)
        for log in copy.rglob("*.log.txt"):
            log.rename(log.with_suffix(""))
    return copy


def test_record_levels_and_worst_current(tmp_path):
    text = pins.record(case_run("pins_run", tmp_path))
    assert "f65bac54d669cdb13625d571030a3929cb2d90b3" in text
    rows = text.split("Recommended input levels")[1]
    assert "   * - TRIM0\n     - below 0.3 VIN\n     - above 0.65 VIN\n     - 0.5\n     - fast_hot, 3.3 V" in rows
    assert "only up to VIN 1.85 V for TRIM and 1.85 V for PD" in text
    assert "   * - PD\n     - below 0.25 VIN\n     - above 0.65 VIN\n     - 150\n     - fast_hot, 3.3 V" in rows


@pytest.mark.parametrize("folder, message", [
    ("pins_garbled", "not a number"),
    ("pins_short", "pd_current_ua_1v5"),
    ("pins_no_commit", "not a commit"),
    ("pins_missing", "missing"),
])
def test_record_bad_runs_fail(folder, message, tmp_path):
    with pytest.raises(MeasureError, match=message):
        pins.record(case_run(folder, tmp_path))


def test_dead_restart_is_reported_not_raised_by_judge():
    wave, sweeps, pulse = synthetic()
    after = wave["time"] > sweeps["pd"].low
    wave["monitor"][after] = 0.0
    wave["supply"][after] = wave["supply"][after] - 20e-9
    figures = pins.judge(wave, sweeps, pulse)
    assert figures["pd_restart_na"] == pytest.approx(0.0, abs=1e-6)
    assert pins.dead_restart(figures)
    assert not pins.dead_restart({"pd_restart_na": 19.5, "ip_na": 20.0})


def test_record_names_the_dead_restart(tmp_path):
    text = pins.record(case_run("pins_run", tmp_path))
    assert "stayed off after the slow release of PD at fast_hot at 3.3 V" in text
    assert "slow_cold at" not in text.split("stayed off")[1].split(".")[0]


def test_record_gives_hysteresis_of_each_pin(tmp_path):
    text = pins.record(case_run("pins_run", tmp_path))
    rows = text.split("Switching levels, hysteresis and mid-level current")[1]
    assert "   * - PD\n     - tt\n     - 1.5\n     - 0.470\n     - 0.410\n     - 0.060\n" in rows
    assert "The hysteresis of PD is at least 0.060 VIN" in text


# ------------------------------------------------------------------------------
# Slow PD ramps in the record
# ------------------------------------------------------------------------------

def test_record_without_ramp_runs_says_so(tmp_path):
    text = pins.record(case_run("pins_run", tmp_path), tmp_path / "no_pdramps")
    assert "The 50 ms PD ramps (make pdramps) have not been run for this record." in text


def test_record_ramps_worst_error_and_lowest_current(tmp_path):
    text = pins.record(case_run("pins_run", tmp_path), case_run("pins_ramps", tmp_path))
    section = text.split("5 Slow PD ramps")[1]
    assert "   * - fast_hot\n     - 3.3\n     - 34\n     - 34\n     - 34\n     - 34\n     - 0.001\n     - 0.05\n" in section
    assert "The worst output error is 0.05 % and the lowest PTAT current after a release 13.6 nA, so every release shown met" in section


def test_record_ramps_dead_core_is_named_unmet(tmp_path):
    text = pins.record(case_run("pins_run", tmp_path), case_run("pins_ramps_dead", tmp_path))
    section = text.split("5 Slow PD ramps")[1]
    assert "The worst output error is 2.4 % and the lowest PTAT current after a release 0.011 nA, so not every release met" in section


@pytest.mark.parametrize("folder, message", [
    ("pins_ramps_garbled", "not a number"),
    ("pins_ramps_5ms", "5 ms, not 50 ms"),
])
def test_record_bad_ramp_runs_fail(folder, message, tmp_path):
    with pytest.raises(MeasureError, match=message):
        pins.record(case_run("pins_run", tmp_path), case_run(folder, tmp_path))


def test_record_ramp_run_without_commit_fails(tmp_path):
    ramps = case_run("pins_ramps", tmp_path)
    (ramps / "commit").unlink()
    with pytest.raises(MeasureError, match="commit: missing"):
        pins.record(case_run("pins_run", tmp_path), ramps)


# ------------------------------------------------------------------------------
# Retry with a finer step
# ------------------------------------------------------------------------------

class Runs:
    """spicerun.simulate stand-in that stops the first few runs for want of a step."""

    def __init__(self, stops):
        self.stops, self.decks = stops, []

    def __call__(self, text, folder, name):
        self.decks.append(text)
        if len(self.decks) <= self.stops:
            raise pins.spicerun.TimestepError(f"{name}: timestep too small")
        return "done"


def stepped(monkeypatch, tmp_path, stops):
    runs = Runs(stops)
    monkeypatch.setattr(pins.spicerun, "simulate", runs)
    monkeypatch.setattr(pins.spicerun, "render", lambda template, setting, **fields: f"tran 10u 1m 0 {fields['MAXSTEP']} uic")
    setting = type("Setting", (), {"folder": tmp_path})()
    return runs, lambda: pins.simulate_stepped("benches/pins.sp", setting, "pins_1v5")


def test_simulate_stepped_retries_with_finer_steps(monkeypatch, tmp_path):
    runs, call = stepped(monkeypatch, tmp_path, 2)
    assert call() == "done"
    assert runs.decks == [f"tran 10u 1m 0 {step} uic" for step in pins.MAXSTEPS[:3]]
    assert pins.MAXSTEPS[0] == "2u"


def test_simulate_stepped_first_run_is_kept(monkeypatch, tmp_path):
    runs, call = stepped(monkeypatch, tmp_path, 0)
    assert call() == "done"
    assert len(runs.decks) == 1


def test_simulate_stepped_last_stop_fails(monkeypatch, tmp_path):
    runs, call = stepped(monkeypatch, tmp_path, len(pins.MAXSTEPS))
    with pytest.raises(MeasureError, match="timestep too small"):
        call()
    assert len(runs.decks) == len(pins.MAXSTEPS)


# ------------------------------------------------------------------------------
# PD flips left out of the held current
# ------------------------------------------------------------------------------

def test_flips_give_a_window_around_each_crossing():
    sweep = pins.Sweep(1e-3)
    time = np.linspace(0.0, sweep.end, 140001)
    line = np.where((time > 4e-3) & (time < 9e-3), 0.0, VIN)
    windows = pins.flips(time, line, VIN / 2, sweep)
    assert len(windows) == 2
    for (start, stop), when in zip(windows, (4e-3, 9e-3)):
        assert start == pytest.approx(when - pins.FLIP_BEFORE, abs=1e-7)
        assert stop == pytest.approx(when + pins.FLIP_AFTER, abs=1e-7)
    assert pins.flips(time, np.full_like(time, VIN), VIN / 2, sweep) == []
    with pytest.raises(MeasureError, match="no samples"):
        pins.flips(time[:1], line[:1], VIN / 2, sweep)


def test_worst_excess_leaves_out_flip_windows_only():
    sweep = pins.Sweep(1e-3)
    time = np.linspace(0.0, sweep.end, 140001)
    output = np.full_like(time, 10e-6)
    extra = np.full_like(time, 0.5e-6)
    extra[np.abs(time - 4e-3) < 1e-6] = 200e-6
    extra[np.abs(time - 8e-3) < 1e-6] = 0.8e-6
    skip = [(4e-3 - pins.FLIP_BEFORE, 4e-3 + pins.FLIP_AFTER)]
    assert pins.worst_excess(time, extra, output, sweep, skip) == pytest.approx(0.8e-6)
    assert pins.worst_excess(time, extra, output, sweep) == pytest.approx(200e-6)


def test_record_ramp_run_that_stopped_is_named(tmp_path):
    text = pins.record(case_run("pins_run", tmp_path), case_run("pins_ramps_stopped", tmp_path))
    section = text.split("5 Slow PD ramps")[1]
    assert "   * - fast_hot" not in section
    assert "   * - slow_cold\n     - 3.3\n" in section
    assert "The run at fast_hot gave no figures, because it stopped with the message 'pdslow_3v3: ngspice stopped with timestep too small" in section


def test_run_failure_ignores_retries():
    log = CASES / "pins_ramps_stopped/spec/pdslow/fast_hot/command.log.txt"
    assert pins.run_failure(log, "pdslow.py").startswith("pdslow_3v3: ngspice stopped")
    assert pins.run_failure(CASES / "pins_ramps/spec/pdslow/tt/command.log.txt", "pdslow.py") is None
    with pytest.raises(MeasureError, match="missing"):
        pins.run_failure(CASES / "pins_ramps/spec/pdslow/nowhere/command.log.txt", "pdslow.py")


def test_record_ramp_run_cut_short_is_named(tmp_path):
    text = pins.record(case_run("pins_run", tmp_path), case_run("pins_ramps_cut", tmp_path))
    section = text.split("5 Slow PD ramps")[1]
    assert "   * - tt" not in section
    assert "The run at tt gave no figures, because it ended before it printed all its figures" in section
