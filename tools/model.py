#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  Verilog-A model parameters and agreement with transistors
# ------------------------------------------------------------------------------
"""Extract the keireg model's parameters at the corner, then sweep both.

The vref, pass and transfer block decks and the production trim search run
together. Their figures give every parameter of model/keireg.va; the trimmed
code is then swept over VIN at 1 uA on the transistors and on the model, and
the worst difference is vout_error_mv.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import spicerun
import trim
from measure import MeasureError, closest_code, parse_values

MODEL_NAME = "keireg_va"
MODEL_FILE = "keireg_model.inc"
VOUT_NOMINAL = 1.2

# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

BLOCKS = {
    "vref": ("benches/blocks/vref.sp", [
        "vref_1v5_v", "vref_2v4_v", "vref_3v3_v", "vref_0c_v", "vref_27c_v", "vref_70c_v",
        "wake_us", "pd_na"]),
    "pass": ("benches/blocks/pass.sp", [
        "ip_na", "k_1ua", "k_wake", "wake_ua", "sense_1ua", "tail_20ua_ip", "limit_ip",
        "tail_bias_ip", "divider_na", "pd_na", "gate_tau_us"]),
    "transfer": ("benches/blocks/transfer.sp", [
        "step_mv_0_1v5", "step_mv_1u_1v5", "step_mv_20u_1v5",
        "step_mv_0_2v4", "step_mv_1u_2v4", "step_mv_20u_2v4",
        "step_mv_0_3v3", "step_mv_1u_3v3", "step_mv_20u_3v3",
        "supply_na_0_1v5", "supply_na_0_2v4", "ron_kohm", "early_v"]),
}
TRANSFER_VIN = {"1v5": 1.5, "2v4": 2.4, "3v3": 3.3}
TRANSFER_LOADS = {"0": 0.0, "1u": 1e-6, "20u": 20e-6}


def block_deck(path, setting):
    """A block deck made whole for a command bench: header and netlist in place
    of the deck's own circuit includes, which signoff would otherwise drop."""
    lines = Path(spicerun.ROOT, path).read_text().splitlines()
    body = [line for line in lines[1:] if not line.strip().lower().startswith(".include circuits/")]
    return "\n".join([lines[0], f'.include "{setting.header}"', f'.include "{setting.netlist}"', *body]) + "\n"


def run_block(name, setting):
    path, wanted = BLOCKS[name]
    output = spicerun.simulate(block_deck(path, setting), setting.folder, f"{name}_block")
    return parse_values(output, wanted)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def quadratic(points, center):
    """Coefficients (c0, c1, c2) of the parabola through three points, about center."""
    xs = [x for x, _ in points]
    if len(set(xs)) != 3:
        raise MeasureError(f"a parabola needs three distinct points, got {xs}")
    c2, c1, c0 = np.polyfit(np.array(xs) - center, [y for _, y in points], 2)
    return float(c0), float(c1), float(c2)


def reference(vref, temp):
    """VREF(VIN, T) about 1.8 V and 27 C, exact at the corner's temperature."""
    c0, c1, c2 = quadratic([(1.5, vref["vref_1v5_v"]), (2.4, vref["vref_2v4_v"]), (3.3, vref["vref_3v3_v"])], 1.8)
    d0, d1, d2 = quadratic([(0.0, vref["vref_0c_v"]), (27.0, vref["vref_27c_v"]), (70.0, vref["vref_70c_v"])], 27.0)
    if c0 <= 0 or d0 <= 0:
        raise MeasureError("VREF is not positive")
    t1, t2 = d1 / d0, d2 / d0
    offset = temp - 27.0
    vref27 = c0 / (1 + t1 * offset + t2 * offset * offset)
    return {"vref27": vref27, "vref_vin1": c1 / vref27, "vref_vin2": c2 / vref27, "vref_t1": t1, "vref_t2": t2}


def sense_current(ipass, sense, limit, sharpness):
    """Sense copy into the tail, compressed by the series limit."""
    raw = ipass / sense
    return raw / (1 + (raw / limit) ** sharpness) ** (1 / sharpness)


def limit_sharpness(raw, measured, limit):
    """Exponent of the soft limit that passes measured at raw (both below limit)."""
    if not 0 < measured < raw:
        raise MeasureError(f"the sense current {measured:.4g} A is not below its unlimited value {raw:.4g} A")
    low, high = 0.2, 20.0
    if not sense_current(raw, 1, limit, low) < measured < sense_current(raw, 1, limit, high):
        raise MeasureError("no limit exponent between 0.2 and 20 fits the sense current")
    for _ in range(60):
        middle = (low + high) / 2
        if sense_current(raw, 1, limit, middle) < measured:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def amplifier(passing, transfer):
    """Tail, pass ratio and the FB step against load and supply."""
    ip = passing["ip_na"] * 1e-9
    divider = passing["divider_na"] * 1e-9
    sense = passing["sense_1ua"]
    tail0 = passing["tail_bias_ip"] * ip
    limit = passing["limit_ip"] * ip
    k = passing["k_1ua"]
    if min(ip, divider, sense, tail0, limit, k) <= 0:
        raise MeasureError("a pass block figure is not positive")
    sharpness = limit_sharpness((20e-6 + divider) / sense, passing["tail_20ua_ip"] * ip, limit)

    def saturation(load):
        ipass = load + divider
        ratio = ipass / k / (tail0 + sense_current(ipass, sense, limit, sharpness))
        if not 0 <= ratio < 1:
            raise MeasureError(f"the amplifier cannot supply {load:g} A")
        return math.atanh(ratio)

    x = {name: saturation(load) for name, load in TRANSFER_LOADS.items()}
    steps = {(name, vin): transfer[f"step_mv_{name}_{label}"] * 1e-3
             for name in TRANSFER_LOADS for label, vin in TRANSFER_VIN.items()}

    # slope over the loaded range, zero-output step exact at 1 uA
    slopes = [(steps["1u", vin] - steps["20u", vin]) / (x["20u"] - x["1u"]) for vin in TRANSFER_VIN.values()]
    vslope = sum(slopes) / len(slopes)
    if vslope <= 0:
        raise MeasureError(f"the FB step does not fall with load (slope {vslope * 1e3:.3f} mV)")
    zero = [(vin, steps["1u", vin] + vslope * x["1u"]) for vin in TRANSFER_VIN.values()]
    step0, step_vin1, step_vin2 = quadratic(zero, 1.8)

    def residual(name):
        return max(abs(steps[name, vin] - (dict(zero)[vin] - vslope * x[name])) for vin in TRANSFER_VIN.values())

    return {
        "step0": step0, "step_vin1": step_vin1, "step_vin2": step_vin2, "vslope": vslope,
        "tail0": tail0, "sense": sense, "tail_max": limit, "sharpness": sharpness, "k": k,
    }, {"step_residual_0_mv": residual("0") * 1e3, "step_residual_20u_mv": residual("20u") * 1e3}


def pass_device(passing, transfer, vdd):
    divider = passing["divider_na"] * 1e-9
    ron = transfer["ron_kohm"] * 1e3
    if ron <= 0 or transfer["early_v"] <= 0:
        raise MeasureError("the on-resistance or the Early voltage is not positive")
    ipass20 = 20e-6 + divider
    return {
        "vsd_k": vdd - VOUT_NOMINAL,
        "vearly": transfer["early_v"],
        "ron": ron,
        "rdiv": VOUT_NOMINAL / divider,
        "qgate": passing["gate_tau_us"] * 1e-6 * ipass20 / passing["k_1ua"],
    }


def supply(vref, passing, transfer, sense, limit, sharpness):
    """Own current at no load, power-down current and bias start."""
    divider = passing["divider_na"] * 1e-9
    low, mid = transfer["supply_na_0_1v5"] * 1e-9, transfer["supply_na_0_2v4"] * 1e-9
    at_nominal = low + (mid - low) * (1.8 - 1.5) / (2.4 - 1.5)
    iq0 = at_nominal - divider - sense_current(divider, sense, limit, sharpness)
    if iq0 <= 0 or vref["wake_us"] <= 0:
        raise MeasureError("the no-load current or the wake time is not positive")
    return {
        "iq0": iq0,
        "ipd": max((passing["pd_na"] + vref["pd_na"]) * 1e-9, 0.0),
        "tau_start": vref["wake_us"] * 1e-6 / math.log(100),
    }


def parameters(vref, passing, transfer, temp, vdd):
    """Every model parameter, and the amplifier fit's residuals."""
    amp, residuals = amplifier(passing, transfer)
    params = {**reference(vref, temp), **amp, **pass_device(passing, transfer, vdd),
              **supply(vref, passing, transfer, amp["sense"], amp["tail_max"], amp["sharpness"])}
    return params, residuals


def model_card(params):
    """The .model card of the Verilog-A module."""
    lines = [f".model {MODEL_NAME} keireg"]
    lines += [f"+ {name}={value:.9g}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


# Figures printed for each parameter: name, scale
FIGURES = {
    "vref27": ("vref27_v", 1), "vref_vin1": ("vref_vin1_ppm_per_v", 1e6), "vref_vin2": ("vref_vin2_ppm_per_v2", 1e6),
    "vref_t1": ("vref_t1_ppm_per_k", 1e6), "vref_t2": ("vref_t2_ppm_per_k2", 1e6),
    "step0": ("step0_mv", 1e3), "step_vin1": ("step_vin1_mv_per_v", 1e3), "step_vin2": ("step_vin2_mv_per_v2", 1e3),
    "vslope": ("vslope_mv", 1e3), "tail0": ("tail0_na", 1e9), "sense": ("sense_ratio", 1),
    "tail_max": ("tail_max_na", 1e9), "sharpness": ("limit_sharpness", 1), "k": ("k_ratio", 1),
    "vsd_k": ("vsd_k_v", 1), "vearly": ("vearly_v", 1), "ron": ("ron_kohm", 1e-3), "rdiv": ("rdiv_mohm", 1e-6),
    "qgate": ("qgate_fc", 1e15), "iq0": ("iq0_na", 1e9), "ipd": ("ipd_na", 1e9), "tau_start": ("tau_start_us", 1e6),
}


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

SWEEP_VIN = [3.3, 3.0, 2.7, 2.4, 2.1, 1.8, 1.5]
WAKE = 8e-3
PLATEAU = 5e-3
RAMP = 0.5e-3
AVERAGE = 1e-3
STEP = "10u"


def sweep_ends():
    return [WAKE + index * PLATEAU for index in range(len(SWEEP_VIN))]


def supply_pwl():
    points = [(0.0, SWEEP_VIN[0])]
    for end, (before, after) in zip(sweep_ends(), zip(SWEEP_VIN, SWEEP_VIN[1:])):
        points += [(end, before), (end + RAMP, after)]
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def point_name(vin):
    return f"{vin:.1f}".replace(".", "v")


def load_pwl(microamps):
    """Load after PD release in uA. No load starts at 1 uA until the wake-up's
    overshoot has gone, because only the divider would discharge it."""
    if microamps == 0:
        return f"0 0 100u 0 101u 1 {WAKE - PLATEAU:.9g} 1 {WAKE - PLATEAU + 1e-6:.9g} 0"
    return f"0 0 100u 0 101u {microamps:g}"


def sweep(setting, code, model, dut, name, load=1):
    """Output at each VIN of the staircase, in volts."""
    names = [f"vout_{point_name(vin)}" for vin in SWEEP_VIN]
    measures = "\n".join(
        f"meas tran {label} avg v(VOUT) from={end - AVERAGE:.9g} to={end:.9g}\necho \"{label} = $&{label}\""
        for label, end in zip(names, sweep_ends()))
    text = spicerun.render("benches/model_sweep.sp", setting, MODEL=model, DUT=dut, LOAD=load_pwl(load), SUPPLY=supply_pwl(),
                           STEP=STEP, STOP=f"{sweep_ends()[-1]:.9g}", MEASURES=measures, **trim.ties(code))
    values = parse_values(spicerun.simulate(text, setting.folder, name), names)
    return [values[label] for label in names]


# model curves for the plots, by load: file label
CURVE_LOADS = {1: "1ua", 0: "0ua", 20: "20ua"}

TRANSISTOR_DUT = "Xdut   VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 keireg"
MODEL_DUT = f"Ndut   VIN VOUT 0 PD TRIM2 TRIM1 TRIM0 {MODEL_NAME}"


def write_curve(path, levels):
    """The model's output against VIN as a CSV table, lowest VIN first."""
    rows = sorted(zip(SWEEP_VIN, levels))
    path.write_text("vin_v,vout_v\n" + "".join(f"{vin:.3f},{level:.6f}\n" for vin, level in rows))


def worst_error(transistors, model):
    """Largest absolute difference over the sweep, in mV."""
    if len(transistors) != len(model) or not transistors:
        raise MeasureError(f"sweeps of {len(transistors)} and {len(model)} points cannot be compared")
    return max(abs(a - b) for a, b in zip(transistors, model)) * 1e3


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def extract(setting):
    """Block decks and trim search side by side; returns parameters, residuals and code."""
    with ThreadPoolExecutor(max_workers=4) as pool:
        blocks = {name: pool.submit(run_block, name, setting) for name in BLOCKS}
        search = pool.submit(trim.search, setting)
        figures = {name: job.result() for name, job in blocks.items()}
        levels = search.result()
    params, residuals = parameters(figures["vref"], figures["pass"], figures["transfer"], setting.temp, setting.vdd)
    (setting.folder / MODEL_FILE).write_text(model_card(params))
    return params, residuals, closest_code(levels, trim.TARGET)


def main():
    try:
        setting = spicerun.Setting()
        params, residuals, code = extract(setting)
        model = model_card(params)
        with ThreadPoolExecutor(max_workers=2) as pool:
            on_transistors = pool.submit(sweep, setting, code, "", TRANSISTOR_DUT, "sweep_transistors")
            on_model = {load: pool.submit(sweep, setting, code, model, MODEL_DUT, f"sweep_model_{label}", load)
                        for load, label in CURVE_LOADS.items()}
            transistors = on_transistors.result()
            curves = {load: job.result() for load, job in on_model.items()}
        modelled = curves[1]
        for load, label in CURVE_LOADS.items():
            write_curve(setting.folder / f"vout_vin_{label}.csv", curves[load])
        print(f"trim_code = {code}")
        for vin, a, b in zip(SWEEP_VIN, transistors, modelled):
            print(f"vout_{point_name(vin)}_v = {a:.6f}")
            print(f"model_{point_name(vin)}_v = {b:.6f}")
        print(f"vout_error_1v5_mv = {abs(transistors[-1] - modelled[-1]) * 1e3:.4f}")
        print(f"vout_error_3v3_mv = {abs(transistors[0] - modelled[0]) * 1e3:.4f}")
        print(f"vout_error_mv = {worst_error(transistors, modelled):.4f}")
        for name, value in params.items():
            label, scale = FIGURES[name]
            print(f"{label} = {value * scale:.6g}")
        for name, value in residuals.items():
            print(f"{name} = {value:.4f}")
    except MeasureError as error:
        spicerun.fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
