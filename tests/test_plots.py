# ------------------------------------------------------------------------------
# test_plots.py  reading and drawing of a curves run
# ------------------------------------------------------------------------------

from pathlib import Path

import matplotlib.image
import pytest

import plots

CASES = Path(__file__).parent / "cases"
RUN = CASES / "curves_run"
MODEL = CASES / "curves_model"


def test_table_reads_columns_in_header_order():
    vin, vout = plots.read_table(RUN / "vout_vin_0ua.csv", ["vin_v", "vout_v"])
    assert vin[0] == pytest.approx(3.3) and vin[-1] == pytest.approx(1.5)
    assert vout[0] == pytest.approx(1.2090)


@pytest.mark.parametrize("name, message", [
    ("curves_garbled.csv", "not a number"),
    ("curves_nan.csv", "non-finite"),
    ("curves_short_row.csv", "has 1 values"),
    ("curves_swapped_header.csv", "expected"),
    ("curves_absent.csv", "unreadable"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_table(CASES / name, ["vin_v", "vout_v"])


def test_run_record_names_bench_corner_and_commit():
    record = plots.read_run(RUN)
    line = plots.caption(record, "build/curves")
    assert "curves bench, corner tt, commit 0123456" in line
    assert "100 mOhm" in line and "local changes" not in line


def test_run_record_without_commit_fails():
    with pytest.raises(plots.PlotError, match="no commit"):
        plots.read_run(CASES / "curves_no_commit")


def test_missing_run_record_fails():
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.read_run(CASES / "curves_absent")


def test_absent_model_is_named_not_skipped():
    found, note = plots.model_curves(CASES / "curves_absent", ["0ua", "1ua"])
    assert found == {}
    assert "not plotted" in note


def test_partial_model_names_the_missing_loads():
    found, note = plots.model_curves(MODEL, ["0ua", "1ua", "20ua"])
    assert list(found) == ["1ua"]
    assert "0 uA, 20 uA" in note and "1 uA" not in note


def test_garbled_model_file_fails(tmp_path):
    (tmp_path / "vout_vin_0ua.csv").write_text((CASES / "curves_garbled.csv").read_text())
    with pytest.raises(plots.PlotError):
        plots.model_curves(tmp_path, ["0ua"])


def test_every_figure_is_small_and_800_by_500(tmp_path):
    paths, note = plots.plot_all(RUN, MODEL, tmp_path)
    assert [path.name for path in paths] == ["vout_vin.png", "wakeup.png", "loop.png", "psrr.png", "vout_temp.png"]
    for path in paths:
        assert path.stat().st_size < 100_000
        assert matplotlib.image.imread(path).shape[:2] == (500, 800)
    assert "0 uA, 20 uA" in note


def test_run_with_a_missing_curve_writes_nothing(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    for path in RUN.iterdir():
        if path.name != "psrr_20ua.csv":
            (run / path.name).write_text(path.read_text())
    with pytest.raises(plots.PlotError, match="psrr_20ua.csv"):
        plots.plot_all(run, MODEL, tmp_path / "out")
    assert not (tmp_path / "out").exists()
