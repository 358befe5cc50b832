from pathlib import Path

import numpy as np
import pytest

import pdslow
from measure import MeasureError

CASES = Path(__file__).parent / "cases"
VIN = 3.3


def pwl_share(plan, time):
    times, shares = zip(*plan.points)
    return np.interp(time, times, shares)


def synthetic(plan, vout=1.2, current=20e-9, switch_at=0.4):
    """A run whose lines switch cleanly where PD crosses switch_at of VIN, with a live core throughout."""
    time = np.union1d(np.arange(0.0, plan.stop, 2e-6), [point[0] for point in plan.points] + [plan.stop])
    pd = pwl_share(plan, time)
    high = (pd > switch_at).astype(float)
    return {"time": time, "vout": np.full_like(time, vout), "monitor": np.full_like(time, current) * (1 - high),
            "pd": pd * VIN, "pdi": high * VIN, "pdb": (1 - high) * VIN}


@pytest.fixture(scope="module")
def plan():
    return pdslow.Plan(5e-3)


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def test_ramp_length_default_and_variable():
    assert pdslow.ramp_length({}) == pytest.approx(5e-3)
    assert pdslow.ramp_length({"PDSLOW_RAMP_MS": "50"}) == pytest.approx(50e-3)


@pytest.mark.parametrize("text", ["fifty", "-5", "0", "nan"])
def test_ramp_length_garbled_fails(text):
    with pytest.raises(MeasureError, match="PDSLOW_RAMP_MS"):
        pdslow.ramp_length({"PDSLOW_RAMP_MS": text})


def test_plan_states_at_known_times(plan):
    share = lambda when: float(pwl_share(plan, np.array([when]))[0])
    assert share(0.0) == 1.0
    assert plan.judged["fast"] == pytest.approx(pdslow.POWER_ON + pdslow.EDGE + pdslow.SETTLE)
    assert share(plan.judged["fast"] - 1e-6) == 0.0
    first, assert_ramp, second = plan.ramps
    assert share((first[0] + first[1]) / 2) == pytest.approx(0.5)
    assert share(first[0]) == 1.0 and share(first[1]) == 0.0
    assert share(assert_ramp[0]) == 0.0 and share(assert_ramp[1]) == 1.0
    assert second[1] - second[0] == pytest.approx(5e-3)
    assert share(plan.shut) == 1.0
    assert plan.judged["ramp"] == pytest.approx(first[1] + pdslow.AFTER_RAMP)
    assert plan.stop >= plan.judged["train"]


def test_plan_train_has_ten_pulses_with_short_edges(plan):
    start = plan.judged["ramp_again"]
    pulses = [(a, b) for (a, low), (b, high) in zip(plan.points, plan.points[1:]) if a >= start and low == 0 and high == 1]
    assert len(pulses) == pdslow.PULSES
    assert all(b - a == pytest.approx(pdslow.EDGE) for a, b in pulses)
    assert plan.judged["train"] - pulses[-1][1] == pytest.approx(pdslow.PULSE_HIGH + pdslow.EDGE + pdslow.SETTLE)


def test_plan_times_never_run_backwards():
    for ramp in (5e-3, 50e-3):
        times = [time for time, _ in pdslow.Plan(ramp).points]
        assert all(b >= a for a, b in zip(times, times[1:]))


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def test_transitions_counts_both_directions():
    time = np.linspace(0.0, 10.0, 1001)
    line = np.where((time > 2) & (time < 4), 1.0, 0.0) + np.where(time > 7, 1.0, 0.0)
    assert pdslow.transitions(time, line, 0.5, 0.0, 10.0) == 3
    assert pdslow.transitions(time, line, 0.5, 5.0, 10.0) == 1
    assert pdslow.transitions(time, line, 0.5, 4.5, 6.5) == 0
    with pytest.raises(MeasureError, match="no samples"):
        pdslow.transitions(time, line, 0.5, 20.0, 30.0)


def test_reference_level_falls_back_to_design_output():
    nominal = pdslow.nominal_output()
    assert nominal == pytest.approx(1.221)
    assert pdslow.reference_level(1.18, nominal) == 1.18
    assert pdslow.reference_level(0.02, nominal) == nominal


def test_judge_clean_run(plan):
    figures = pdslow.judge(synthetic(plan), plan, VIN)
    assert set(figures) == set(pdslow.case_names())
    for case in pdslow.CASES:
        assert figures[f"ip_na_{case}"] == pytest.approx(20.0)
    assert figures["error_pct_ramp"] == pytest.approx(0.0, abs=1e-9)
    assert figures["shut_na"] == pytest.approx(0.0, abs=1e-9)
    assert figures["transition_error"] == 0


def test_judge_known_output_error_and_dead_core(plan):
    wave = synthetic(plan)
    after = wave["time"] > plan.ramps[2][0]
    wave["vout"][after] = 1.2 * 0.97
    wave["monitor"][after] = 0.01e-9
    figures = pdslow.judge(wave, plan, VIN)
    assert figures["error_pct_ramp"] == pytest.approx(0.0, abs=1e-9)
    assert figures["error_pct_ramp_again"] == pytest.approx(3.0)
    assert figures["ip_na_ramp_again"] == pytest.approx(0.01)
    assert figures["ip_na_ramp"] == pytest.approx(20.0)


def test_judge_lingering_line_counts_extra_transitions(plan):
    wave = synthetic(plan)
    start, stop = plan.ramps[0]
    chatter = (wave["time"] > start + 1e-3) & (wave["time"] < start + 1.1e-3)
    wave["pdb"][chatter] = VIN - wave["pdb"][chatter]
    assert pdslow.judge(wave, plan, VIN)["transition_error"] == 2


def test_judge_stuck_line_counts(plan):
    wave = synthetic(plan)
    wave["pdi"] = np.zeros_like(wave["pdi"])
    assert pdslow.judge(wave, plan, VIN)["transition_error"] == 1


def test_summary_picks_worst_in_either_order():
    good = {f"error_pct_{case}": 0.1 for case in pdslow.CASES[1:]} | {f"ip_na_{case}": 20.0 for case in pdslow.CASES}
    bad = dict(good, error_pct_train=2.5, ip_na_ramp=0.011)
    for runs in ({1.5: good, 3.3: bad}, {1.5: bad, 3.3: good}):
        assert pdslow.summary(runs) == {"release_error_pct": pytest.approx(2.5), "ip_min_na": pytest.approx(0.011)}


def test_summary_without_runs_or_with_nan_fails():
    with pytest.raises(MeasureError, match="no supply"):
        pdslow.summary({})
    nan = {f"error_pct_{case}": float("nan") for case in pdslow.CASES[1:]} | {f"ip_na_{case}": 20.0 for case in pdslow.CASES}
    with pytest.raises(MeasureError, match="non-finite"):
        pdslow.summary({1.5: nan})


def test_read_wave_wrong_vector_count_fails():
    with pytest.raises(MeasureError, match="expected 5 vectors"):
        pdslow.read_wave(CASES / "pins_three_vectors.dat")


def test_figure_names_cover_both_supplies():
    names = pdslow.figure_names()
    assert "error_pct_train_3v3" in names and "ip_na_fast_1v5" in names
    assert names[-2:] == ["release_error_pct", "ip_min_na"]
    assert len(names) == len(set(names))


# ------------------------------------------------------------------------------
# Pulse train at one supply
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vdd, expected", [(1.8, [1.5]), (1.5, [1.5]), (3.3, [3.3]), (2.9, [3.3])])
def test_train_at_the_supply_nearer_the_corner(vdd, expected):
    assert pdslow.train_supplies(vdd, environ={}) == expected


def test_train_at_both_supplies_on_request():
    assert pdslow.train_supplies(1.8, environ={"PDSLOW_TRAINS": "both"}) == [1.5, 3.3]
    with pytest.raises(MeasureError, match="only 'both'"):
        pdslow.train_supplies(1.8, environ={"PDSLOW_TRAINS": "all"})


def test_plan_without_train_stops_after_the_second_ramp():
    full, short = pdslow.Plan(5e-3), pdslow.Plan(5e-3, train=False)
    assert "train" not in short.judged and short.cases == pdslow.CASES[:-1]
    assert short.stop < full.stop - 10 * (pdslow.PULSE_HIGH + pdslow.PULSE_LOW)
    figures = pdslow.judge(synthetic(short), short, VIN)
    assert set(figures) == set(pdslow.case_names(train=False))


def test_figure_names_follow_the_train():
    names = pdslow.figure_names(trains=[3.3])
    assert "error_pct_train_3v3" in names and "error_pct_train_1v5" not in names
    assert "ip_na_ramp_again_1v5" in names


def test_summary_over_a_supply_without_train():
    without = {"error_pct_ramp": 0.4, "error_pct_ramp_again": 0.1, "ip_na_fast": 20.0, "ip_na_ramp": 19.0, "ip_na_ramp_again": 21.0}
    with_train = {"error_pct_ramp": 0.2, "error_pct_ramp_again": 0.3, "error_pct_train": 1.5,
                  "ip_na_fast": 20.0, "ip_na_ramp": 0.02, "ip_na_ramp_again": 20.0, "ip_na_train": 20.0}
    for runs in ({1.5: without, 3.3: with_train}, {1.5: with_train, 3.3: without}):
        assert pdslow.summary(runs) == {"release_error_pct": pytest.approx(1.5), "ip_min_na": pytest.approx(0.02)}
