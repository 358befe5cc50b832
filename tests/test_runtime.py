import os
from pathlib import Path

import pytest

import runtime
from runtime import RuntimeRecordError

CASES = Path(__file__).parent / "cases" / "runtime"
START = 1_800_000_000.0


def make_run(folder, name, seconds, log=True):
    """A deck written at START and its log seconds later."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("deck\n")
    os.utime(deck, (START, START))
    if log:
        out = folder / f"{name}.log"
        out.write_text("log\n")
        os.utime(out, (START + seconds, START + seconds))
    return deck


def test_bench_seconds_sums_decks_of_each_bench_and_fault(tmp_path):
    make_run(tmp_path / "keireg/spec/loop/tt_esr_0.1", "run", 240.0)
    make_run(tmp_path / "keireg/spec/loop/slow_cold_esr_0.1", "run", 360.0)
    make_run(tmp_path / "keireg/spec/trim/tt_sample_1", "trim_search", 50.0)
    make_run(tmp_path / "keireg/spec/trim/tt_sample_1", "trim_eval", 10.0)
    make_run(tmp_path / "keireg/faults/pd_buffer_input/run/spec/startup/tt", "run", 30.0)
    totals = runtime.bench_seconds(tmp_path)
    assert totals[("keireg", "bench", "loop")] == (pytest.approx(600.0), 2)
    assert totals[("keireg", "bench", "trim")] == (pytest.approx(60.0), 2)
    assert totals[("keireg", "fault", "pd_buffer_input (startup)")] == (pytest.approx(30.0), 1)


def test_table_rows_costliest_first_in_both_orders(tmp_path):
    small = {("keireg", "bench", "pd"): (60.0, 3), ("keireg", "bench", "loop"): (1200.0, 18)}
    for totals in (small, dict(reversed(list(small.items())))):
        rows = runtime.table_rows(totals)
        assert [row[2] for row in rows] == ["loop", "pd"]
        assert rows[0][4] == "20.0" and rows[1][4] == "1.0"


def test_deck_without_log_fails(tmp_path):
    make_run(tmp_path / "keireg/spec/pd/tt", "run", 5.0, log=False)
    with pytest.raises(RuntimeRecordError):
        runtime.bench_seconds(tmp_path)


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path / "keireg/spec/pd/tt", "run", -5.0)
    with pytest.raises(RuntimeRecordError):
        runtime.bench_seconds(tmp_path)


def test_run_without_decks_fails(tmp_path):
    (tmp_path / "keireg/spec").mkdir(parents=True)
    with pytest.raises(RuntimeRecordError):
        runtime.bench_seconds(tmp_path)


def test_ci_times_known_answer():
    wall, cores, cpu = runtime.read_ci_times(CASES / "ci_times_good.txt")
    assert wall == 1083.0 and cores == 8
    assert cpu == pytest.approx(0.412 + 0.203 + 118 * 60 + 12.5 + 4 * 60 + 30.25)


@pytest.mark.parametrize("name", ["ci_times_garbled.txt", "ci_times_no_wall.txt", "no_such_file.txt"])
def test_ci_times_bad_input_fails(name):
    with pytest.raises(RuntimeRecordError):
        runtime.read_ci_times(CASES / name)


def test_readme_block_from_a_run(tmp_path):
    make_run(tmp_path / "signoff/keireg/spec/loop/tt", "run", 300.0)
    (tmp_path / "signoff.commit").write_text("0123456789abcdef0123456789abcdef01234567\n")
    (tmp_path / "ci_times.txt").write_text((CASES / "ci_times_good.txt").read_text())
    block = runtime.readme_block(tmp_path)
    assert "commit 0123456" in block and "18.1 minutes on 8 cores" in block and "122.7 CPU-minutes" in block
    assert "| keireg | bench | loop | 1 | 5.0 |" in block
    assert "It kept CI's limit of 25 minutes on 8 cores and 150 CPU-minutes." in block


@pytest.mark.parametrize("wall, cores, cpu, expected", [
    (1083.0, 8, 7363.0, "It kept CI's limit of 25 minutes on 8 cores and 150 CPU-minutes."),
    (1600.0, 8, 7363.0, "It missed CI's limit of 25 minutes on 8 cores (signoff/pending, ci_time)."),
    (1083.0, 8, 9100.0, "It missed CI's limit of 150 CPU-minutes (signoff/pending, ci_time)."),
    (2739.0, 8, 18493.0, "It missed CI's limit of 25 minutes on 8 cores and 150 CPU-minutes (signoff/pending, ci_time)."),
    (2739.0, 4, 7363.0, "It kept CI's limit of 150 CPU-minutes. The wall limit holds for 8 cores and was not judged on 4."),
])
def test_budget_sentence_judges_wall_and_cpu_apart(wall, cores, cpu, expected):
    assert runtime.budget_sentence(wall, cores, cpu) == expected


def test_budget_sentence_at_the_limits_is_kept():
    assert runtime.budget_sentence(25 * 60, 8, 150 * 60).startswith("It kept")
    assert runtime.budget_sentence(25 * 60 + 1, 8, 150 * 60).startswith("It missed")


def test_readme_block_without_commit_fails(tmp_path):
    make_run(tmp_path / "signoff/keireg/spec/loop/tt", "run", 300.0)
    (tmp_path / "ci_times.txt").write_text((CASES / "ci_times_good.txt").read_text())
    with pytest.raises(RuntimeRecordError):
        runtime.readme_block(tmp_path)


def test_replace_block_between_markers():
    text = f"head\n{runtime.README_START}\nold\n{runtime.README_END}\ntail\n"
    assert runtime.replace_block(text, "new") == f"head\n{runtime.README_START}\nnew\n{runtime.README_END}\ntail\n"


@pytest.mark.parametrize("text", ["no markers", f"{runtime.README_END} {runtime.README_START}"])
def test_replace_block_needs_markers_in_order(text):
    with pytest.raises(RuntimeRecordError):
        runtime.replace_block(text, "new")
