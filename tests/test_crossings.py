import shutil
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


# loop section alone

CORNERS = CASES / "crossings_corners.toml"
OLD = CASES / "crossings_runs"
LOOP = CASES / "crossings_loop_run"


def whole_build(tmp_path, loop_rows):
    """The old build with its loop run replaced, as make crossings would leave it."""
    build = tmp_path / "whole"
    shutil.copytree(OLD, build)
    figures = build / "crossings/figures.csv"
    rows = [line for line in figures.read_text().splitlines(keepends=True) if not line.startswith(crossings.LOOP_RUN)]
    figures.write_text("".join(rows + loop_rows))
    shutil.copy(LOOP / "crossings/loop.commit", build / "crossings/loop.commit")
    return build


def loop_build(tmp_path, loop_rows):
    build = tmp_path / "loop"
    (build / "crossings").mkdir(parents=True)
    (build / "crossings/figures.csv").write_text("".join(loop_rows))
    shutil.copy(LOOP / "crossings/loop.commit", build / "crossings/loop.commit")
    return build


def loop_rows(without=None):
    lines = (LOOP / "crossings/figures.csv").read_text().splitlines(keepends=True)
    return [line for line in lines if without is None or without not in line]


@pytest.mark.parametrize("without", [None, "sf_hot_esr_0.1_iload_20u"])
def test_loop_rewrite_gives_the_whole_record(tmp_path, without):
    rows = loop_rows(without)
    old = crossings.record(OLD, CORNERS)
    whole = crossings.record(whole_build(tmp_path, rows), CORNERS)
    assert crossings.rewrite_loop(old, loop_build(tmp_path, rows), CORNERS) == whole


def test_loop_rewrite_known_answer(tmp_path):
    old = crossings.record(OLD, CORNERS)
    text = crossings.rewrite_loop(old, LOOP, CORNERS)
    loop = text[text.index(crossings.LOOP_TITLE):text.index(crossings.TRIM_TITLE)]
    assert "   * - ss_cold_1v5\n     - 92.0\n     - 95.9\n     - 98.5\n     - 1.500\n     - 1.565\n     - 1.700\n" in loop
    assert "failed" not in loop
    assert "   * - loop\n     - " + "6" * 40 in text
    assert "   * - erramp_block\n     - " + "2" * 40 in text
    failures = text[text.index(crossings.FAILURES_TITLE):text.index(crossings.MISMATCH_TITLE)]
    assert "- loop at" not in failures
    assert failures.index("- erramp_block at ss_cold_1v5: stopped by hand") < failures.index("- trim at sf_hot")
    before, after = old.index(crossings.LOOP_TITLE), old.index(crossings.TRIM_TITLE)
    assert text.startswith(old[:before].replace("3" * 40, "6" * 40))
    assert text[text.index(crossings.TRIM_TITLE):text.index(crossings.FAILURES_TITLE)] == \
        old[after:old.index(crossings.FAILURES_TITLE)]


def test_loop_rewrite_without_failures_says_so(tmp_path):
    old = crossings.record(OLD, CORNERS)
    start = old.index(crossings.FAILURES_TITLE) + len(crossings.FAILURES_TITLE)
    stop = old.index(crossings.MISMATCH_TITLE)
    loop_only = "".join(line for line in old[start:stop].splitlines(keepends=True) if not line.startswith("- ")
                        or line.startswith("- loop at "))
    text = crossings.rewrite_loop(old[:start] + loop_only + old[stop:], LOOP, CORNERS)
    assert crossings.NO_FAILURES in text


@pytest.mark.parametrize("damage", ["missing", "garbled", "no loop run", "no commit"])
def test_loop_rewrite_bad_run_fails(tmp_path, damage):
    build = loop_build(tmp_path, loop_rows())
    figures = build / "crossings/figures.csv"
    if damage == "missing":
        figures.unlink()
    elif damage == "garbled":
        figures.write_text(figures.read_text().replace(",98.5\n", ",9 8.5\n"))
    elif damage == "no loop run":
        figures.write_text("trim/spec/trim/sf_hot,trim_code,4\n")
    else:
        (build / "crossings/loop.commit").unlink()
    with pytest.raises(RecordError):
        crossings.rewrite_loop(crossings.record(OLD, CORNERS), build, CORNERS)


@pytest.mark.parametrize("damage", ["no loop section", "no commit row", "two loop sections", "garbled failures"])
def test_loop_rewrite_bad_record_fails(damage):
    old = crossings.record(OLD, CORNERS)
    if damage == "no loop section":
        text = old.replace(crossings.LOOP_TITLE, "")
    elif damage == "no commit row":
        text = old.replace("   * - loop\n", "   * - ring\n")
    elif damage == "two loop sections":
        text = old + crossings.LOOP_TITLE
    else:
        text = old.replace(crossings.FAILURES_FOUND, "Some runs failed.\n\n")
    with pytest.raises(RecordError):
        crossings.rewrite_loop(text, LOOP, CORNERS)
