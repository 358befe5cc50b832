import pytest

import function
import linestep
from measure import worst_error_pct


def edges(points, level):
    """Times at which a PWL reaches level from below."""
    return [t1 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 < level and v1 == level]


def test_schedule_five_supply_steps_with_10us_edges_per_sequence():
    supply, _, load, ends = function.schedule(1.8)
    rises = edges(supply, function.STEP_HIGH)
    assert len(rises) == 2 * function.STEP_CYCLES
    for (t0, v0), (t1, v1) in zip(supply, supply[1:]):
        if v0 != v1 and t0 > 1e-3:
            assert t1 - t0 == pytest.approx(function.VIN_EDGE)
    assert ends["steps_no_load"] - ends["low_supply"] == pytest.approx(11e-3)
    assert all(ends["low_supply"] < t < ends["steps_no_load"] - function.WINDOW for t in rises[:5])


def test_schedule_loads_no_load_then_heavy_steps():
    _, _, load, ends = function.schedule(1.5)
    level_at = lambda when: [v for t, v in load if t <= when][-1]
    assert level_at(ends["steps_no_load"] - 1e-4) == 0
    assert level_at(ends["steps_heavy"] - 1e-4) == 20
    assert level_at(ends["heavy"] - 1e-4) == 20
    assert level_at(ends["light"] - 1e-4) == 1


def test_schedule_pd_high_only_in_its_phase():
    _, pd, _, ends = function.schedule(3.3)
    high = [t for t, v in pd if v == 3.3]
    assert min(high) == pytest.approx(ends["heavy"] + 5e-3 + 1e-6)
    assert max(high) == pytest.approx(ends["power_down"])


def test_windows_take_both_extremes_over_the_last_millisecond():
    _, _, _, ends = function.schedule(1.8)
    text = function.window_measures(ends)
    for name in function.JUDGED:
        start, stop = ends[name] - 1e-3, ends[name]
        assert f"meas tran {name}_min min v(VOUT) from={start:.9g} to={stop:.9g}" in text
        assert f"meas tran {name}_max max v(VOUT) from={start:.9g} to={stop:.9g}" in text
        assert f'echo "{name}_max_v = $&{name}_max"' in text
    assert "power_down" not in text


def test_ripple_inside_a_window_is_judged_by_its_extremes():
    # a burst between 1.15 and 1.26 V averages 1.205 V but misses by 5 %
    assert worst_error_pct([1.15, 1.26], 1.2) == pytest.approx(5.0)
    assert worst_error_pct([1.26, 1.15], 1.2) == pytest.approx(5.0)


def levels(**changes):
    base = {name: 1.2 for name in linestep.NAMES}
    base.update(changes)
    return base


def test_linestep_pump_known_answer_and_sign():
    pump, inside = linestep.judge(levels(before_level_v=1.200, no_load_settled_v=1.212))
    assert pump == pytest.approx(12.0) and inside
    pump, _ = linestep.judge(levels(before_level_v=1.212, no_load_settled_v=1.200))
    assert pump == pytest.approx(-12.0)


def test_linestep_level_outside_the_window_fails_either_side():
    assert not linestep.judge(levels(heavy_low_v=1.139))[1]
    assert not linestep.judge(levels(no_load_peak_v=1.261))[1]
    assert linestep.judge(levels(heavy_low_v=1.141, no_load_peak_v=1.259))[1]


def test_linestep_missing_level_fails():
    incomplete = levels()
    del incomplete["no_load_settled_v"]
    with pytest.raises(KeyError):
        linestep.judge(incomplete)
