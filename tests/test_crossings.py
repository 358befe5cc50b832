from pathlib import Path

import pytest

import crossings
from crossings import RecordError

CASES = Path(__file__).parent / "cases"


def test_read_figures_groups_by_run():
    runs = crossings.read_figures(CASES / "figures_good.csv")
    assert runs["trim/spec/trim/tt_sample_1"] == {"trim_code": 5.0, "vout_min_v": 1.1934}
    assert runs["loop/spec/loop/sf_cold_esr=0.1_iload=0"]["phase_margin_deg"] == 71.5


@pytest.mark.parametrize("name", ["figures_short_row.csv", "figures_nan.csv", "no_such_file.csv"])
def test_read_figures_bad_input_fails(name):
    with pytest.raises(RecordError):
        crossings.read_figures(CASES / name)


def test_statistics_known_answer():
    mean, sigma, extreme = crossings.statistics([1.0, 2.0, 3.0, 4.0], "high")
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944)
    assert extreme == 4.0


@pytest.mark.parametrize("values", [[1.19, 1.23], [1.23, 1.19]])
def test_statistics_worst_in_both_orders(values):
    assert crossings.statistics(values, "low")[2] == 1.19
    assert crossings.statistics(values, "high")[2] == 1.23
    assert crossings.statistics(values, "both")[2] == (1.19, 1.23)


@pytest.mark.parametrize("values", [[4.0, -5.0], [-5.0, 4.0]])
def test_statistics_magnitude_keeps_sign(values):
    assert crossings.statistics(values, "magnitude")[2] == -5.0


def test_statistics_needs_two_values_and_a_known_worst():
    with pytest.raises(RecordError):
        crossings.statistics([1.0], "low")
    with pytest.raises(RecordError):
        crossings.statistics([1.0, 2.0], "median")


def test_corner_table_marks_a_run_without_figures_failed():
    failures = []
    runs = {"b/ok": {"x": 1.5}, "b/bad": {"other": 2.0}}
    text = crossings.corner_table("t", "b", runs, {"ok": "b/ok", "bad": "b/bad"}, ["ok", "bad"],
                                  [("x", "x (V)", "{:.2f}")], failures)
    assert "1.50" in text and "failed" in text
    assert failures == [("b", "bad", "b/bad")]


def test_read_commit_rejects_text(tmp_path):
    path = tmp_path / "trim.commit"
    path.write_text("not a commit\n")
    with pytest.raises(RecordError):
        crossings.read_commit(path)
    path.write_text("0123456789abcdef0123456789abcdef01234567\n")
    assert crossings.read_commit(path).startswith("0123")
    with pytest.raises(RecordError):
        crossings.read_commit(tmp_path / "missing.commit")


def test_corner_table_marks_a_run_missing_one_figure_failed():
    failures = []
    runs = {"b/part": {"x": 1.5}}
    crossings.corner_table("t", "b", runs, {"part": "b/part"}, ["part"],
                           [("x", "x (V)", "{:.2f}"), ("y", "y (V)", "{:.2f}")], failures)
    assert failures == [("b", "part", "b/part")]


def test_failure_lines_prefer_the_stopped_note(tmp_path):
    (tmp_path / "run.log").write_text("Error: timestep too small\n")
    assert crossings.failure_lines(tmp_path) == ["Error: timestep too small"]
    (tmp_path / "stopped").write_text("stopped by hand\n")
    assert crossings.failure_lines(tmp_path) == ["stopped by hand"]
