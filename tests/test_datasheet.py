import re
import shutil
from pathlib import Path

import pytest

import datasheet
from datasheet import DatasheetError

CASES = Path(__file__).parent / "cases"
RUN_CASE = CASES / "datasheet"
TEMPLATE = Path(__file__).resolve().parent.parent / "doc/datasheet.in.rst"
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}


@pytest.fixture
def project(tmp_path):
    """A writable copy of the case project and its CI run.

    The case keeps its bench logs as NAME.log.txt because git ignores *.log;
    the copy gets their real names back.
    """
    copy = tmp_path / "project"
    shutil.copytree(RUN_CASE, copy)
    for log in copy.rglob("*.log.txt"):
        log.rename(log.with_suffix(""))
    return copy


def keireg(project):
    return project / "ci/signoff/keireg"


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def spec(name="row", **limits):
    return {"name": name, "figure": f"bench.{name}", "unit": "V", **limits}


def config_of(*specs):
    corners = [{"name": name} for name in ("tt", "slow_cold", "fast_hot")]
    return {"name": "test", "file": "test.toml", "cells": {}, "corners": corners, "specs": list(specs)}


def measured(least, greatest, worst, status="met", stretch=False):
    return {"status": status, "stretch": stretch, "least": least, "greatest": greatest, "worst": worst}


# ------------------------------------------------------------------------------
# Least, typical, greatest and worst
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_characteristics_known_answer_in_both_orders(order):
    entries = [("tt sample 1", "tt", 1.20), ("tt sample 2", "tt", 1.30),
               ("slow_cold sample 1", "slow_cold", 1.15), ("slow_cold sample 2", "slow_cold", 1.19),
               ("fast_hot sample 1", "fast_hot", 1.25), ("fast_hot sample 2", "fast_hot", 1.21)][::order]
    row = datasheet.characteristics(config_of(spec(min=1.14, samples=2)), {"row": entries},
                                    {"row": measured(1.15, 1.30, 1.15)}, "extracted core")[0]
    assert row["least"] == 1.15
    assert row["greatest"] == 1.30
    assert row["typical"] == pytest.approx(1.25)
    assert (row["where"], row["worst"]) == ("slow_cold sample 1", 1.15)


@pytest.mark.parametrize("values", [[2.0, 4.0], [4.0, 2.0]])
def test_worst_follows_the_limit_side(values):
    entries = [(f"point {index}", "tt", value) for index, value in enumerate(values)]
    assert datasheet.worst(entries, spec(max=5))[2] == 4.0
    assert datasheet.worst(entries, spec(min=1))[2] == 2.0


@pytest.mark.parametrize("values", [[1.0, 1.9], [1.9, 1.0]])
def test_worst_of_a_window_is_nearest_either_edge(values):
    entries = [(f"point {index}", "tt", value) for index, value in enumerate(values)]
    assert datasheet.worst(entries, spec(min=0.8, max=2.0))[2] == 1.9


def test_typical_is_the_median_of_tt_only():
    entries = [("tt a", "tt", 1.0), ("tt b", "tt", 3.0), ("fast_hot", "fast_hot", 100.0)]
    assert datasheet.typical(entries) == 2.0
    assert datasheet.typical([("slow_cold", "slow_cold", 1.0)]) is None


def test_a_factor_of_two_against_signoffs_table_fails():
    entries = [("tt", "tt", 4.0), ("slow_cold", "slow_cold", 2.0)]
    row = spec(max=10, corners=["tt", "slow_cold"])
    assert datasheet.characteristics(config_of(row), {"row": entries}, {"row": measured(2.0, 4.0, 4.0)}, "x")
    with pytest.raises(DatasheetError, match="worst"):
        datasheet.characteristics(config_of(row), {"row": entries}, {"row": measured(2.0, 4.0, 2.0)}, "x")
    with pytest.raises(DatasheetError, match="greatest"):
        datasheet.characteristics(config_of(row), {"row": entries}, {"row": measured(2.0, 8.0, 4.0)}, "x")


def test_status_must_agree_with_the_values():
    entries = [("tt", "tt", 6.0)]
    with pytest.raises(DatasheetError, match="outside"):
        datasheet.characteristics(config_of(spec(max=5, corners=["tt"])), {"row": entries}, {"row": measured(6.0, 6.0, 6.0)}, "x")


def test_not_measured_row_must_have_no_values():
    table = {"row": {"status": "not measured", "stretch": False}}
    row = datasheet.characteristics(config_of(spec(max=5)), {}, table, "x")[0]
    assert row["status"] == "not measured"
    with pytest.raises(DatasheetError, match="not measured"):
        datasheet.characteristics(config_of(spec(max=5)), {"row": [("tt", "tt", 1.0)]}, table, "x")


@pytest.mark.parametrize("at, count", [({}, 3), ({"vdd": 1.8}, 3), ({"iload": ["0", "20u"], "esr": ["10m", "100m"]}, 12)])
def test_expected_count_multiplies_corners_samples_and_lists(at, count):
    corners = ["tt", "slow_cold", "fast_hot"]
    assert datasheet.expected_count(spec(max=1, at=at), corners) == count
    assert datasheet.expected_count(spec(max=1, samples=10, corners=["tt"]), corners) == 10


def test_measured_row_without_values_fails():
    with pytest.raises(DatasheetError, match="no value"):
        datasheet.characteristics(config_of(spec(max=5)), {}, {"row": measured(1.0, 1.0, 1.0)}, "x")


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def test_case_run_gives_the_known_figures(project):
    text, block = datasheet.generate(project, project / "ci", TEMPLATE.read_text())
    assert text.startswith(".. ----")
    assert "generated by tools/datasheet.py" in text.splitlines()[1]
    assert "0123456789abcdef0123456789abcdef01234567" in text.splitlines()[3]
    assert not re.search(r"@[A-Z_]+@", text)
    assert "| vout_trimmed_min | at least 1.14 V | 1.181 V | slow_cold sample 9 | met |" in block
    assert "| untrimmed_spread (stretch) | at most 12 % | 12.02 % | slow_cold sample 1 | missed |" in block
    assert "| phase_margin | at least 45 deg | 68.06 deg | fast_hot esr=10m iload=0 | met |" in block
    assert "| core_startup | at least 5 nA | 13.62 nA | slow_cold | met |" in block
    assert "commit 0123456" in block.splitlines()[0]


def test_case_run_sources_and_not_applicable_checks(project):
    text, _ = datasheet.generate(project, project / "ci", TEMPLATE.read_text())
    assert "ptat, vref and erramp were simulated from the extracted layout" in text
    assert "bias and pass as schematics" in text
    assert "     - extracted core\n     - trim" in text
    assert "     - model\n     - model" in text
    assert "   * - logic\n     - keireg" in text
    assert "keireg:spec:model_agreement" in text


def test_trim_table_of_the_case_run(project):
    levels = datasheet.read_trim(keireg(project) / "spec/trim", ["tt", "slow_cold", "fast_hot"])
    assert [len(levels[corner]) for corner in ("tt", "slow_cold", "fast_hot")] == [2, 2, 2]
    assert levels["tt"][0][3] == 1.20676
    codes, chosen = datasheet.trim_tables(levels, [{"name": name} for name in ("tt", "slow_cold", "fast_hot")])
    assert "     - 0.474834\n     - 1.0530" in codes
    assert "     - 0.371195\n     - 1.3470" in codes
    assert "   * - tt\n     - 2\n     - 0\n     - 0\n     - 0\n     - 2\n" in chosen


def test_hand_ptat_current_at_the_three_corners():
    assert datasheet.ptat_current(TT) * 1e9 == pytest.approx(19.92, abs=0.02)
    slow = {"temp": 0, "res": "wcs"}
    fast = {"temp": 70, "res": "bcs"}
    assert datasheet.ptat_current(slow) * 1e9 == pytest.approx(13.65, abs=0.05)
    assert datasheet.ptat_current(fast) * 1e9 == pytest.approx(33.70, abs=0.05)


def test_hand_reference_and_pair_slope_at_tt():
    assert datasheet.reference_voltage(TT) == pytest.approx(0.492, abs=0.001)
    assert datasheet.pair_slope(TT) * 1e3 == pytest.approx(79.9, abs=0.2)


def test_blocks_table_takes_rows_and_model_figures():
    figures = {"tt": {name: 1.0 for name in datasheet.MODEL_NAMES}}
    figures["tt"].update(vref27_v=0.5031, k_ratio=748.0)
    rows = [{"name": "core_startup", "typical": 19.98}]
    text = datasheet.blocks_table(figures, rows, [TT])
    assert "   * - I_P (ptat)\n     - U_T ln 8 / R_P\n     - 19.92\n     - 19.98\n     - nA\n     - +0.3" in text
    assert "     - 750\n     - 748\n     - none\n     - -0.3\n     - model bench, k_ratio" in text
    with pytest.raises(DatasheetError, match="core_startup"):
        datasheet.blocks_table(figures, [], [TT])


def test_tap_ratio_and_nominal_output():
    assert datasheet.nominal_vout(0) == pytest.approx(1.053)
    assert datasheet.nominal_vout(7) == pytest.approx(1.347)
    assert datasheet.tap_ratio(4) == pytest.approx(0.4095, abs=1e-4)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("vout_trimmed_min,tt sample 4,1.18301,V", "vout_trimmed_min,tt sample 4,1.18301", "fields"),
    ("vout_trimmed_min,tt sample 4,1.18301,V", "vout_trimmed_min,tt sample 4,1.18x01,V", "not a number"),
    ("vout_trimmed_min,tt sample 4,1.18301,V", "vout_trimmed_min,tt sample 4,nan,V", "not finite"),
    ("vout_trimmed_min,tt sample 4,1.18301,V", "vout_trimmed_min,typical sample 4,1.18301,V", "no corner"),
    ("vout_trimmed_min,tt sample 4,1.18301,V", "vout_trimmed_min,tt sample 4,1.18301,mV", "unit"),
    ("function,tt,2.5558", "functions,tt,2.5558", "not in"),
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist", "header"),
])
def test_garbled_values_csv_fails(project, old, new, message):
    replace_line(keireg(project) / "spec/values.csv", old, new)
    with pytest.raises(DatasheetError, match=message):
        datasheet.generate(project, project / "ci", TEMPLATE.read_text())


def test_values_csv_line_removed_fails(project):
    replace_line(keireg(project) / "spec/values.csv", "vout_trimmed_min,slow_cold sample 9,1.18064,V,schematic\n", "")
    with pytest.raises(DatasheetError, match="vout_trimmed_min"):
        datasheet.generate(project, project / "ci", TEMPLATE.read_text())


@pytest.mark.parametrize("old, new, message", [
    ("| at least 45 | 68.061 |", "| at least 45 | 136.12 |", "worst"),
    ("| at least 45 | 68.061 |", "| at least 45 |", "cells"),
    ("| at least 45 | 68.061 |", "| at least 40 | 68.061 |", "limit"),
    ("missed on the schematic (stretch)", "missed on the schematic", "stretch"),
    ("| met on the schematic |\n| output", "| passed |\n| output", "status"),
    ("| Row | Limit |", "| Rows | Limit |", "header"),
    ("100 nF output capacitor over its ESR range", "output capacitor over its ESR range", "about"),
])
def test_garbled_table_md_fails(project, old, new, message):
    replace_line(keireg(project) / "spec/table.md", old, new)
    with pytest.raises(DatasheetError, match=message):
        datasheet.generate(project, project / "ci", TEMPLATE.read_text())


def test_table_md_row_removed_fails(project):
    path = keireg(project) / "spec/table.md"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(DatasheetError, match="rows"):
        datasheet.generate(project, project / "ci", TEMPLATE.read_text())


@pytest.mark.parametrize("relative", [
    "ci/signoff/keireg/spec/values.csv",
    "ci/signoff/keireg/spec/table.md",
    "ci/signoff/keireg_core/spec/values.csv",
    "ci/signoff/keireg/report.json",
    "ci/signoff.commit",
    "ci/signoff/keireg/spec/trim/tt_sample_4/trim_search.log",
    "ci/signoff/keireg/spec/model/slow_cold/command.log",
    "signoff/pending",
])
def test_missing_input_fails(project, relative):
    (project / relative).unlink()
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.generate(project, project / "ci", TEMPLATE.read_text())


@pytest.mark.parametrize("name", [name for name, _, _, _ in datasheet.MODEL_FIGURES])
def test_each_model_figure_is_required(project, name):
    path = keireg(project) / "spec/model/fast_hot/command.log"
    lines = [line for line in path.read_text().splitlines() if not line.startswith(f"{name} =")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match=f"no line for {name}"):
        datasheet.generate(project, project / "ci", TEMPLATE.read_text())


def test_model_row_must_match_the_model_bench(project):
    replace_line(keireg(project) / "spec/model/tt/command.log", "vout_error_mv = 1.84", "vout_error_mv = 3.68")
    with pytest.raises(DatasheetError, match="model bench printed"):
        datasheet.generate(project, project / "ci", TEMPLATE.read_text())


def test_value_printed_twice_differently_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("ip_na = 20.1\nip_na = 20.1\n")
    assert datasheet.read_named_values(log, ["ip_na"]) == {"ip_na": 20.1}
    log.write_text("ip_na = 20.1\nip_na = 40.2\n")
    with pytest.raises(DatasheetError, match="twice"):
        datasheet.read_named_values(log, ["ip_na"])


def test_trim_log_missing_a_code_fails(project):
    path = keireg(project) / "spec/trim/slow_cold_sample_1/trim_search.log"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("vout_code5 =")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="vout_code5"):
        datasheet.generate(project, project / "ci", TEMPLATE.read_text())


def test_run_folder_of_an_unknown_corner_fails(project):
    shutil.copytree(keireg(project) / "spec/trim/tt_sample_1", keireg(project) / "spec/trim/ss_cold_1v5")
    with pytest.raises(DatasheetError, match="no corner"):
        datasheet.generate(project, project / "ci", TEMPLATE.read_text())


def test_corner_without_trim_runs_fails(project):
    for folder in ("fast_hot_sample_1", "fast_hot_sample_4"):
        shutil.rmtree(keireg(project) / "spec/trim" / folder)
    with pytest.raises(DatasheetError, match="no run at fast_hot"):
        datasheet.generate(project, project / "ci", TEMPLATE.read_text())


def test_netlists_must_agree_with_layout_keys(project):
    netlists = keireg(project) / "netlists"
    (netlists / "vref.spice").rename(netlists / "vref.schematic.spice")
    with pytest.raises(DatasheetError, match="vref"):
        datasheet.generate(project, project / "ci", TEMPLATE.read_text())


def test_commit_must_be_a_commit(project):
    (project / "ci/signoff.commit").write_text("a5ffede\n")
    with pytest.raises(DatasheetError, match="not a commit"):
        datasheet.generate(project, project / "ci", TEMPLATE.read_text())


def test_pending_item_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nmodel   not built yet\n\n")
    assert datasheet.read_pending(path) == [("model", "not built yet")]
    path.write_text("model\n")
    with pytest.raises(DatasheetError, match="no reason"):
        datasheet.read_pending(path)


# ------------------------------------------------------------------------------
# Template and README
# ------------------------------------------------------------------------------

def test_render_needs_every_placeholder_used_and_filled():
    assert datasheet.render("a @ONE@ b", {"ONE": "1"}) == "a 1 b"
    with pytest.raises(DatasheetError, match="no placeholder"):
        datasheet.render("a b", {"ONE": "1"})
    with pytest.raises(DatasheetError, match="unfilled"):
        datasheet.render("a @ONE@ @TWO@", {"ONE": "1"})


def test_readme_section_is_replaced_between_markers():
    text = f"intro\n{datasheet.README_START}\nold table\n{datasheet.README_END}\nafter\n"
    assert datasheet.replace_section(text, "new") == f"intro\n{datasheet.README_START}\nnew\n{datasheet.README_END}\nafter\n"


@pytest.mark.parametrize("text", [
    "no markers\n",
    f"{datasheet.README_START}\nonly the start\n",
    f"{datasheet.README_END}\nreversed\n{datasheet.README_START}\n",
    f"{datasheet.README_START}\n{datasheet.README_START}\n{datasheet.README_END}\n",
])
def test_readme_without_proper_markers_fails(text):
    with pytest.raises(DatasheetError):
        datasheet.replace_section(text, "new")


def test_free_text_is_escaped_for_rst():
    assert datasheet.rst_text("a*b|c") == "a\\*b\\|c"
    assert datasheet.rst_text("ends_ here, function_typical") == "ends\\_ here, function_typical"


def test_template_figures_must_exist(tmp_path):
    text = ".. figure:: loop.png\n\n   caption\n"
    with pytest.raises(DatasheetError, match="loop.png"):
        datasheet.check_images(text, tmp_path)
    (tmp_path / "loop.png").write_bytes(b"")
    datasheet.check_images(text, tmp_path)


# ------------------------------------------------------------------------------
# Current limit, inrush and PD input
# ------------------------------------------------------------------------------

CORNERS = ["tt", "slow_cold", "fast_hot"]


def test_protection_table_of_the_case_run(project):
    figures = datasheet.read_protection(keireg(project) / "spec", CORNERS)
    rows = datasheet.protection_table(figures).split("   * - ")
    row = next(row for row in rows if row.startswith("output current limit"))
    assert [cell.strip() for cell in row.split("\n     - ")[1:5]] == ["370", "690", "860", "uA"]
    inrush = next(row for row in rows if row.startswith("wake-up inrush"))
    assert [cell.strip() for cell in inrush.split("\n     - ")[1:4]] == ["368", "668", "830"]


@pytest.mark.parametrize("swap", [False, True])
def test_protection_min_and_max_follow_the_values_in_both_orders(project, swap):
    spec = keireg(project) / "spec/short"
    low, high = ("tt", "fast_hot") if not swap else ("fast_hot", "tt")
    replace_line(spec / low / "run.log", f"short_peak_v = {'1.2251' if low == 'tt' else '1.2105'}", "short_peak_v = 1.1000")
    replace_line(spec / high / "run.log", f"short_peak_v = {'1.2105' if high == 'fast_hot' else '1.2251'}", "short_peak_v = 1.2900")
    figures = datasheet.read_protection(keireg(project) / "spec", CORNERS)
    row = next(row for row in datasheet.protection_table(figures).split("   * - ") if row.startswith("output peak"))
    cells = [cell.strip() for cell in row.split("\n     - ")]
    assert cells[1] == "1.1000" and cells[3] == "1.2900"
    assert cells[5] == f"short, {low} to {high}"


def test_protection_log_without_its_figure_fails(project):
    replace_line(keireg(project) / "spec/short/slow_cold/run.log", "short_recovery_ms = 0.750\n", "")
    with pytest.raises(DatasheetError, match="short_recovery_ms"):
        datasheet.read_protection(keireg(project) / "spec", CORNERS)


def test_protection_garbled_value_fails(project):
    replace_line(keireg(project) / "spec/wakeup/fast_hot_iload_20u/command.log", "charge_ua = 830", "charge_ua = 8e3e")
    with pytest.raises(DatasheetError):
        datasheet.read_protection(keireg(project) / "spec", CORNERS)


def test_protection_corner_without_runs_fails(project):
    shutil.rmtree(keireg(project) / "spec/short/fast_hot")
    with pytest.raises(DatasheetError, match="fast_hot"):
        datasheet.read_protection(keireg(project) / "spec", CORNERS)


def test_pd_input_table_of_the_case_run(project):
    figures = datasheet.read_pd_input(keireg(project) / "spec/inputs_block", CORNERS)
    assert figures["fast_hot"]["pd_mid_current_ua"] == pytest.approx(0.62)
    assert figures["slow_cold"]["pd_delay_us"] == pytest.approx(0.45)
    table = datasheet.pd_input_table(figures, [{"name": name} for name in CORNERS])
    assert "0.210" in table and "0.620" in table


def test_pd_input_run_of_no_corner_fails(project):
    (keireg(project) / "spec/inputs_block/typical").mkdir()
    with pytest.raises(DatasheetError, match="names no corner"):
        datasheet.read_pd_input(keireg(project) / "spec/inputs_block", CORNERS)
