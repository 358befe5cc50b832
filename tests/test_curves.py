# ------------------------------------------------------------------------------
# test_curves.py  measurements and deck text of the curves bench
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import curves
from measure import MeasureError

FREQUENCY = np.logspace(-1, 7, 161)


def loop(first_pole, second_pole=None, gain=1000.0):
    response = gain / (1 + 1j * FREQUENCY / first_pole)
    if second_pole:
        response = response / (1 + 1j * FREQUENCY / second_pole)
    return FREQUENCY, 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))


# ------------------------------------------------------------------------------
# Loop margin
# ------------------------------------------------------------------------------

def test_single_pole_crosses_at_gain_bandwidth_with_90_degrees():
    crossing, margin = curves.loop_margin(*loop(10.0))
    assert crossing == pytest.approx(1e4, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_two_poles_give_52_degrees_at_7_9_khz():
    # u (1 + u) = 1 with u = (f / 10 kHz)^2 gives f = 7.86 kHz
    crossing, margin = curves.loop_margin(*loop(10.0, 1e4))
    assert crossing == pytest.approx(7862, rel=0.01)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(0.7862)), abs=0.5)


def test_margin_ignores_whole_turns_of_phase():
    frequency, magnitude, phase = loop(10.0, 1e4)
    for turns in (-1, 1, 2):
        assert curves.loop_margin(frequency, magnitude, phase + 360 * turns)[1] == pytest.approx(51.8, abs=0.5)


def test_margin_is_taken_at_the_first_falling_crossing():
    frequency, magnitude, phase = loop(10.0, 1e4)
    # a later bump back above 0 dB does not move the crossing
    bumped = magnitude.copy()
    bumped[frequency > 1e6] = 3.0
    assert curves.loop_margin(frequency, bumped, phase)[0] == pytest.approx(7862, rel=0.01)


def test_loop_without_crossing_fails():
    frequency, magnitude, phase = loop(10.0, gain=0.5)
    with pytest.raises(MeasureError, match="never falls"):
        curves.loop_margin(frequency, magnitude, phase)


def test_loop_with_falling_frequency_fails():
    frequency, magnitude, phase = loop(10.0)
    with pytest.raises(MeasureError, match="rising"):
        curves.loop_margin(frequency[::-1], magnitude[::-1], phase[::-1])


def test_loop_with_nan_fails():
    frequency, magnitude, phase = loop(10.0)
    magnitude[40] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        curves.loop_margin(frequency, magnitude, phase)


def test_loop_with_unequal_columns_fails():
    frequency, magnitude, phase = loop(10.0)
    with pytest.raises(MeasureError):
        curves.loop_margin(frequency, magnitude[:-1], phase)


# ------------------------------------------------------------------------------
# Curve readings
# ------------------------------------------------------------------------------

def test_level_at_reads_a_falling_ramp_as_a_rising_one():
    vin = np.linspace(3.3, 1.5, 19)
    vout = 1.2 + 0.002 * (vin - 1.8)
    assert curves.level_at(vin, vout, 2.4) == pytest.approx(1.2012, abs=1e-9)
    assert curves.level_at(vin[::-1], vout[::-1], 2.4) == pytest.approx(1.2012, abs=1e-9)


def test_level_at_outside_the_curve_fails():
    with pytest.raises(MeasureError, match="outside"):
        curves.level_at([1.5, 3.3], [1.2, 1.2], 3.4)


def test_level_at_with_nan_fails():
    with pytest.raises(MeasureError, match="non-finite"):
        curves.level_at([1.5, 2.4, 3.3], [1.2, float("nan"), 1.2], 1.8)


def test_spread_is_positive_in_both_orders():
    assert curves.spread_mv([1.215, 1.221, 1.218]) == pytest.approx(6.0)
    assert curves.spread_mv([1.218, 1.221, 1.215]) == pytest.approx(6.0)


def test_spread_of_one_level_fails():
    with pytest.raises(MeasureError):
        curves.spread_mv([1.2])


def test_window_keeps_only_the_ramp():
    time = np.linspace(0, 10, 11)
    (kept,) = curves.window(time, (time * 2,), 2.0, 4.0)
    assert list(kept) == [4.0, 6.0, 8.0]


def test_window_with_one_sample_fails():
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError, match="fewer than two"):
        curves.window(time, (time,), 2.5, 3.4)


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def op(ip_na=20.0, ipass_na=20000.0, icap_na=10.0):
    return {"ip_na_20ua": ip_na, "ipass_na_20ua": ipass_na, "icap_na_20ua": icap_na}


def test_settled_operating_point_passes():
    curves.check_operating_point(op(), "20ua")


def test_dead_ptat_fails():
    with pytest.raises(MeasureError, match="dead"):
        curves.check_operating_point(op(ip_na=0.01), "20ua")


def test_unsettled_output_fails_either_sign():
    for current in (2000.0, -2000.0):
        with pytest.raises(MeasureError, match="settled"):
            curves.check_operating_point(op(icap_na=current), "20ua")


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def test_each_temperature_is_set_after_its_reset():
    # reset restores the header's .temp, so an option set before it is lost
    lines = curves.temperature_runs().splitlines()
    for temp in curves.TEMPERATURES:
        setting = lines.index(f"option temp = {temp}")
        assert lines[setting - 1] == "reset"
        assert lines[setting + 1].startswith("tran ")


def test_no_load_sweep_wakes_at_1ua_and_others_at_their_load():
    lines = curves.vout_vin_runs().splitlines()
    pairs = [(lines[index], lines[index + 1]) for index, line in enumerate(lines) if line.startswith("alterparam wake")]
    assert pairs == [("alterparam wake = 1", "alterparam hold = 0"),
                     ("alterparam wake = 1", "alterparam hold = 1"),
                     ("alterparam wake = 20", "alterparam hold = 20")]


def test_supply_falls_only_after_the_load_has_changed():
    points = curves.supply_points()
    assert [value for _, value in points] == [3.3, 3.3, 1.5]
    assert points[1][0] > curves.LOAD_CHANGE + curves.LOAD_EDGE


def test_code_bits_spell_the_code():
    assert curves.code_bits(6) == {"BIT0": 0, "BIT1": 1, "BIT2": 1}
    assert curves.code_bits(1) == {"BIT0": 1, "BIT1": 0, "BIT2": 0}
