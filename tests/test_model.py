import math
from pathlib import Path

import pytest

import model
from measure import MeasureError, parse_values

CASES = Path(__file__).parent / "cases"


# parabola and reference

def test_quadratic_passes_through_three_points():
    points = [(x, 0.5 + 2e-3 * (x - 1.8) + 4e-4 * (x - 1.8) ** 2) for x in (1.5, 2.4, 3.3)]
    c0, c1, c2 = model.quadratic(points, 1.8)
    assert (c0, c1, c2) == pytest.approx((0.5, 2e-3, 4e-4), rel=1e-9)


def test_quadratic_needs_distinct_points():
    with pytest.raises(MeasureError):
        model.quadratic([(1.5, 0.5), (1.5, 0.5), (3.3, 0.51)], 1.8)


def vref_figures(vref27, vin1, t1, temp):
    """Block figures of a reference that is linear in VIN and temperature."""
    def vref(vin, celsius):
        return vref27 * (1 + vin1 * (vin - 1.8) + t1 * (celsius - 27))
    return {"vref_1v5_v": vref(1.5, temp), "vref_2v4_v": vref(2.4, temp), "vref_3v3_v": vref(3.3, temp),
            "vref_0c_v": vref(1.8, 0), "vref_27c_v": vref(1.8, 27), "vref_70c_v": vref(1.8, 70)}


@pytest.mark.parametrize("temp", [0.0, 27.0, 70.0])
def test_reference_recovers_its_slopes(temp):
    found = model.reference(vref_figures(0.5, 8e-4, -5e-5, temp), temp)
    assert found["vref27"] == pytest.approx(0.5, rel=1e-6)
    assert found["vref_vin1"] == pytest.approx(8e-4, rel=1e-3)
    assert found["vref_t1"] == pytest.approx(-5e-5, rel=1e-3)
    assert abs(found["vref_vin2"]) < 1e-9 and abs(found["vref_t2"]) < 1e-9


def test_reference_slope_sign_follows_the_supply():
    rising = model.reference(vref_figures(0.5, 8e-4, 0.0, 27.0), 27.0)
    falling = model.reference(vref_figures(0.5, -8e-4, 0.0, 27.0), 27.0)
    assert rising["vref_vin1"] > 0 > falling["vref_vin1"]


# tail limit

def test_limit_sharpness_recovers_its_exponent():
    limit, raw = 1.2e-6, 1.0e-6
    measured = model.sense_current(raw, 1, limit, 1.3)
    assert model.limit_sharpness(raw, measured, limit) == pytest.approx(1.3, rel=1e-6)


def test_limit_sharpness_rejects_a_current_above_its_copy():
    with pytest.raises(MeasureError):
        model.limit_sharpness(1.0e-6, 1.1e-6, 1.2e-6)


# amplifier

PASS = {"ip_na": 20.0, "divider_na": 50.0, "sense_1ua": 20.0, "tail_bias_ip": 2.0, "limit_ip": 60.0,
        "k_1ua": 750.0, "tail_20ua_ip": 31.6}


def transfer_figures(zero_mv, slope_mv, supply_slope_mv=0.0):
    """FB steps of an amplifier that follows the model exactly."""
    sharpness = model.limit_sharpness((20e-6 + 50e-9) / 20.0, 31.6 * 20e-9, 1.2e-6)
    figures = {}
    for load_name, load in model.TRANSFER_LOADS.items():
        ipass = load + 50e-9
        tail = 40e-9 + model.sense_current(ipass, 20.0, 1.2e-6, sharpness)
        x = math.atanh(ipass / 750.0 / tail)
        for label, vin in model.TRANSFER_VIN.items():
            figures[f"step_mv_{load_name}_{label}"] = zero_mv + supply_slope_mv * (vin - 1.8) - slope_mv * x
    return figures


def test_amplifier_recovers_slope_and_zero():
    found, residuals = model.amplifier(PASS, transfer_figures(1.0, 97.0, 0.03))
    assert found["vslope"] == pytest.approx(0.097, rel=1e-6)
    assert found["step0"] == pytest.approx(1.0e-3, rel=1e-6)
    assert found["step_vin1"] == pytest.approx(0.03e-3, rel=1e-4)
    assert found["tail0"] == pytest.approx(40e-9) and found["tail_max"] == pytest.approx(1.2e-6)
    assert residuals["step_residual_0_mv"] < 1e-6


def test_amplifier_rejects_a_step_that_rises_with_load():
    figures = transfer_figures(1.0, -97.0)
    with pytest.raises(MeasureError):
        model.amplifier(PASS, figures)


# comparison

def test_worst_error_in_millivolts_either_way():
    assert model.worst_error([1.2, 1.3], [1.2001, 1.3]) == pytest.approx(0.1)
    assert model.worst_error([1.2001, 1.3], [1.2, 1.3]) == pytest.approx(0.1)
    assert model.worst_error([1.2, 1.3002], [1.2001, 1.3]) == pytest.approx(0.2)
    assert model.worst_error([1.2001, 1.3], [1.2, 1.3002]) == pytest.approx(0.2)


def test_worst_error_needs_matching_sweeps():
    with pytest.raises(MeasureError):
        model.worst_error([1.2, 1.3], [1.2])
    with pytest.raises(MeasureError):
        model.worst_error([], [])


def test_sweep_staircase_steps_down_once_per_plateau():
    numbers = [float(word) for word in model.supply_pwl().split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    assert points[0] == (0.0, 3.3)
    levels = [value for _, value in points]
    assert levels[-1] == pytest.approx(1.5)
    assert all(later <= earlier for earlier, later in zip(levels, levels[1:]))


# decks and reports

class Setting:
    header = "/runs/tt/header.spice"
    netlist = "/runs/tt/cells.spice"


def test_block_deck_swaps_circuit_includes_for_header_and_netlist():
    text = model.block_deck("benches/blocks/transfer.sp", Setting())
    lines = text.splitlines()
    assert lines[0].startswith("keireg")
    assert lines[1] == '.include "/runs/tt/header.spice"' and lines[2] == '.include "/runs/tt/cells.spice"'
    assert ".include circuits/" not in text


def test_model_card_lists_every_parameter():
    card = model.model_card({"vref27": 0.5, "k": 750.0})
    assert card.splitlines() == [".model keireg_va keireg", "+ vref27=0.5", "+ k=750"]


def test_garbled_block_output_fails():
    text = (CASES / "transfer_block_garbled.txt").read_text()
    with pytest.raises(MeasureError):
        parse_values(text, model.BLOCKS["transfer"][1])


def test_block_output_reads_every_figure():
    text = (CASES / "transfer_block_good.txt").read_text()
    values = parse_values(text, model.BLOCKS["transfer"][1])
    assert values["step_mv_1u_1v5"] == pytest.approx(-0.435539)
    assert values["ron_kohm"] == pytest.approx(0.627674)
