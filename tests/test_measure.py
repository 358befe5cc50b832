import math
from pathlib import Path

import numpy as np
import pytest

from measure import (MeasureError, closest_code, parse_values, peak, read_wrdata, settle_time, value_at,
                     worst_error_pct)

CASES = Path(__file__).parent / "cases"


# parse_values

def test_values_last_line_wins():
    text = (CASES / "ngspice_values.txt").read_text()
    values = parse_values(text, ["vout_code0", "vout_code1", "ip_na"])
    assert values["vout_code0"] == pytest.approx(1.05312)
    assert values["vout_code1"] == pytest.approx(1.09515)
    assert values["ip_na"] == pytest.approx(20.1)


def test_values_missing_name_fails():
    text = (CASES / "ngspice_values.txt").read_text()
    with pytest.raises(MeasureError, match="vout_code7"):
        parse_values(text, ["vout_code0", "vout_code7"])


def test_values_garbled_fails():
    text = (CASES / "ngspice_garbled.txt").read_text()
    with pytest.raises(MeasureError, match="vout_code1"):
        parse_values(text, ["vout_code0", "vout_code1"])


def test_values_empty_fails():
    with pytest.raises(MeasureError):
        parse_values("", ["ground_na"])


# settle_time

def test_settle_first_order_known_answer():
    time, (vout, _) = read_wrdata(CASES / "wakeup_first_order.dat", 2)
    settled = settle_time(time, vout, 1e-3, 1.2, 0.02)
    assert settled == pytest.approx(0.2e-3 * math.log(50), rel=0.01)


def test_settle_from_above_uses_last_exit():
    time = np.linspace(0, 10, 1001)
    signal = 1.0 + 0.5 * np.exp(-time)
    # 1 + 0.5 exp(-t) falls into 2% at t = ln 25
    assert settle_time(time, signal, 0.0, 1.0, 0.02) == pytest.approx(math.log(25), rel=0.01)


def test_settle_ringing_takes_the_last_excursion():
    time = np.linspace(0, 10, 10001)
    signal = 1.0 + 0.1 * np.cos(2 * np.pi * time) * np.exp(-time / 2)
    settled = settle_time(time, signal, 0.0, 1.0, 0.02)
    envelope = 2 * math.log(5)
    assert envelope - 0.6 < settled <= envelope


def test_settle_never_inside_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError, match="outside the band"):
        settle_time(time, time, 0.0, 0.5, 0.02)


def test_settle_start_after_run_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError):
        settle_time(time, np.ones_like(time), 2.0, 1.0, 0.02)


# peak, value_at, worst_error_pct, closest_code

def test_peak_inside_window_only():
    time = np.linspace(0, 4, 401)
    signal = np.where(time < 1, 5.0, np.sin(time))
    assert peak(time, signal, 1.0, 4.0) == pytest.approx(1.0, abs=1e-3)


def test_value_at_outside_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        value_at(time, time, 1.5)


def test_worst_error_either_side_and_order():
    assert worst_error_pct([1.19, 1.26, 1.20], 1.2) == pytest.approx(5.0)
    assert worst_error_pct([1.26, 1.19, 1.20], 1.2) == pytest.approx(5.0)
    assert worst_error_pct([1.14, 1.22], 1.2) == pytest.approx(5.0)
    assert worst_error_pct([1.22, 1.14], 1.2) == pytest.approx(5.0)


def test_worst_error_empty_fails():
    with pytest.raises(MeasureError):
        worst_error_pct([], 1.2)


def test_closest_code_both_orders():
    levels = [1.05, 1.10, 1.14, 1.19, 1.23, 1.27, 1.31, 1.35]
    assert closest_code(levels, 1.20) == 3
    assert closest_code(levels[::-1], 1.20) == 4


def test_closest_code_empty_fails():
    with pytest.raises(MeasureError):
        closest_code([], 1.2)


# read_wrdata

def test_wrdata_wrong_column_count_fails():
    with pytest.raises(MeasureError, match="expected 3 vectors"):
        read_wrdata(CASES / "wakeup_first_order.dat", 3)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.dat", 1)


def test_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("0 1.0\n1e-3 oops\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, 1)
