import pytest

import spicerun
import trim
import wakeup
from measure import MeasureError, read_wrdata
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def pwl_points(text):
    numbers = [float(word) for word in text.split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def level_at(points, when):
    level = points[0][1]
    for time, value in points:
        if time <= when:
            level = value
    return level


def test_staircase_bits_spell_each_code():
    codes = list(range(8))
    ends = trim.plateau_ends(8)
    waves = {bit: pwl_points(trim.code_bit_pwl(bit, codes, 1.8)) for bit in range(3)}
    for code, end in zip(codes, ends):
        middle = end - trim.AVERAGE / 2
        spelled = sum((level_at(waves[bit], middle) > 0.9) << bit for bit in range(3))
        assert spelled == code


def test_staircase_edges_are_one_microsecond():
    points = pwl_points(trim.code_bit_pwl(0, list(range(8)), 1.8))
    edges = [(later[0] - earlier[0]) for earlier, later in zip(points, points[1:]) if earlier[1] != later[1]]
    assert edges and all(edge == pytest.approx(1e-6) for edge in edges)


def test_supply_staircase_levels_and_release():
    values = [vin for vin, _ in trim.EVALUATION_POINTS]
    points = pwl_points(trim.staircase_pwl(values, trim.RAMP))
    for value, end in zip(values, trim.plateau_ends(len(values))):
        assert level_at(points, end - 1e-6) == pytest.approx(value)
    load = pwl_points(trim.staircase_pwl([1e-6, 20e-6], trim.EDGE, released=trim.RELEASE))
    assert level_at(load, trim.RELEASE / 2) == 0
    assert level_at(load, trim.plateau_ends(2)[0] - 1e-6) == pytest.approx(1e-6)


def test_time_runs_forward():
    for bit in range(3):
        times = [time for time, _ in pwl_points(trim.code_bit_pwl(bit, list(range(8)), 1.8))]
        assert times == sorted(times)


def test_ties_follow_code_bits():
    assert trim.ties(4) == {"TIE0": "0", "TIE1": "0", "TIE2": "VIN"}
    assert trim.ties(3) == {"TIE0": "VIN", "TIE1": "VIN", "TIE2": "0"}


def test_repeat_check_catches_a_different_draw():
    trim.check_repeat(1.2000, 1.20005)
    with pytest.raises(MeasureError):
        trim.check_repeat(1.2000, 1.2002)
    with pytest.raises(MeasureError):
        trim.check_repeat(1.2002, 1.2000)


def test_untrimmed_error_at_nominal_code():
    levels = [1.0, 1.05, 1.1, 1.15, 1.32, 1.3, 1.35, 1.4]
    assert trim.untrimmed_error_pct(levels) == pytest.approx(10.0)


def test_render_fills_every_field(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include \"@HEADER@\"\n.include \"@NETLIST@\"\n* @ROOT@\nVx a 0 @LEVEL@\n")
    setting = spicerun.Setting({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": str(tmp_path),
                                "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"})
    text = spicerun.render(template, setting, LEVEL="1.8")
    assert "h.spice" in text and "c.spice" in text and "Vx a 0 1.8" in text


def test_render_unknown_or_unfilled_field_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n@HEADER@ @NETLIST@ @ROOT@ @LEVEL@\n")
    setting = spicerun.Setting({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "c", "SIGNOFF_DIR": str(tmp_path),
                                "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"})
    with pytest.raises(MeasureError, match="unfilled"):
        spicerun.render(template, setting)
    with pytest.raises(MeasureError, match="no field"):
        spicerun.render(template, setting, LEVEL="1", OTHER="2")


def test_setting_outside_signoff_fails():
    with pytest.raises(MeasureError, match="not run by signoff"):
        spicerun.Setting({})


def test_wakeup_judge_known_answer():
    time, (vout, current) = read_wrdata(CASES / "wakeup_first_order.dat", 2)
    figures = wakeup.judge(time, vout, current)
    assert figures["settle_ms"] == pytest.approx(0.2 * 2.302585 * 1.69897, rel=0.01)
    assert figures["peak_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["charge_ua"] == pytest.approx(101.0, rel=0.01)


def test_wakeup_judge_unsettled_fails():
    time, (vout, current) = read_wrdata(CASES / "wakeup_first_order.dat", 2)
    with pytest.raises(MeasureError, match="still moves"):
        wakeup.judge(time, vout + time * 10, current)


def test_finer_adds_a_maximum_step_to_plain_tran_lines_only():
    text = "title\n.control\ntran 10u 0.043\n  tran 2u 28m uic\ntran 1u 5m 0 2u\n.endc\n"
    lines = spicerun.finer(text).splitlines()
    assert lines[2] == "tran 10u 0.043 0 1u"
    assert lines[3] == "  tran 2u 28m 0 1u uic"
    assert lines[4] == "tran 1u 5m 0 2u"


def test_simulate_retries_once_with_a_finer_step(monkeypatch, tmp_path):
    seen = []

    def fake(text, folder, name, minutes):
        seen.append(text)
        if len(seen) == 1:
            raise spicerun.TimestepError("stopped")
        return "vout = 1.2"

    monkeypatch.setattr(spicerun, "run_deck", fake)
    assert spicerun.simulate("t\ntran 10u 5m\n", tmp_path, "deck") == "vout = 1.2"
    assert seen[1].splitlines()[1] == "tran 10u 5m 0 1u"


def test_simulate_second_stop_fails(monkeypatch, tmp_path):
    def fake(text, folder, name, minutes):
        raise spicerun.TimestepError("stopped")

    monkeypatch.setattr(spicerun, "run_deck", fake)
    with pytest.raises(MeasureError):
        spicerun.simulate("t\ntran 10u 5m\n", tmp_path, "deck")
