#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pdslow.py  PTAT and output after slow and pulsed PD releases
# ------------------------------------------------------------------------------

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import spicerun
import trim
from measure import MeasureError, read_wrdata
from pins import average, level_crossings, simulate_stepped, supply_name

SUPPLIES = [1.5, 3.3]
CODE = trim.NOMINAL_CODE
ILOAD = 1e-6
RAMP_VARIABLE = "PDSLOW_RAMP_MS"
RAMP_MS = 5.0
TRAINS_VARIABLE = "PDSLOW_TRAINS"
STEP = "10u"

# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------
# PD is high from power-on. A fast release sets the reference, then PD is
# asserted and released by ramps twice, and a train of short pulses ends the run.

POWER_ON = 0.2e-3
EDGE = 0.1e-6
SETTLE = 3e-3
HOLD = 0.3e-3
AFTER_RAMP = 1.5e-3
WINDOW = 0.5e-3
PULSES = 10
PULSE_HIGH = 20e-6
PULSE_LOW = 20e-6

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
# A reference that is itself out of regulation is replaced by the code's design
# output, so a core that stays dead everywhere still gives a large error.

CASES = ["fast", "ramp", "ramp_again", "train"]
REFERENCE_BAND = 0.1
COLUMNS = ["vout", "monitor", "pd", "pdi", "pdb"]


def ramp_length(environ=os.environ):
    """Ramp length in seconds, 5 ms unless PDSLOW_RAMP_MS names another."""
    text = environ.get(RAMP_VARIABLE, "")
    if not text:
        return RAMP_MS * 1e-3
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{RAMP_VARIABLE}={text!r} is not a number of milliseconds") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{RAMP_VARIABLE}={text!r} is not a positive length")
    return value * 1e-3


def train_supplies(vdd, environ=os.environ):
    """Supplies that get the pulse train.

    The train costs more than both ramps, so CI runs it at the supply nearer the
    corner's vdd (1.5 V at tt and slow_cold, 3.3 V at fast_hot); PDSLOW_TRAINS=both
    runs it at each supply.
    """
    text = environ.get(TRAINS_VARIABLE, "")
    if text == "both":
        return list(SUPPLIES)
    if text:
        raise MeasureError(f"{TRAINS_VARIABLE}={text!r}: only 'both' is known")
    return [min(SUPPLIES, key=lambda vin: abs(vin - vdd))]


class Plan:
    """PD waveform as a share of VIN, the judging time of each release, and the ramps.

    Each line must switch exactly once on each ramp, up or down.
    """

    def __init__(self, ramp, train=True):
        self.cases = CASES if train else CASES[:-1]
        self.points = [(0.0, 1.0), (POWER_ON, 1.0), (POWER_ON + EDGE, 0.0)]
        self.judged = {}
        self.ramps = []

        time = POWER_ON + EDGE + SETTLE
        self.judged["fast"] = time
        self.points += [(time, 0.0), (time + EDGE, 1.0)]
        time += EDGE + HOLD

        self.release_ramp("ramp", time, ramp)
        time = self.judged["ramp"]
        self.ramps.append((time, time + ramp))
        self.points += [(time, 0.0), (time + ramp, 1.0)]
        self.shut = time + ramp + HOLD
        self.release_ramp("ramp_again", self.shut, ramp)

        time = self.judged["ramp_again"]
        if not train:
            self.stop = time + EDGE
            return
        for _ in range(PULSES):
            self.points += [(time, 0.0), (time + EDGE, 1.0), (time + EDGE + PULSE_HIGH, 1.0),
                            (time + 2 * EDGE + PULSE_HIGH, 0.0)]
            time += 2 * EDGE + PULSE_HIGH + PULSE_LOW
        self.judged["train"] = time - PULSE_LOW + SETTLE
        self.stop = self.judged["train"] + EDGE

    def release_ramp(self, name, start, ramp):
        self.points += [(start, 1.0), (start + ramp, 0.0)]
        self.ramps.append((start, start + ramp))
        self.judged[name] = start + ramp + AFTER_RAMP

    def pwl(self, vin):
        return " ".join(f"{time:.9g} {share * vin:.9g}" for time, share in self.points)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def transitions(time, line, level, start, stop):
    """How many times a line crosses level between start and stop."""
    return len(level_crossings(time, line, level, start, stop))


def reference_level(vout, nominal):
    """The fast release's output, or the design output if that is out of regulation."""
    if abs(vout - nominal) > REFERENCE_BAND * nominal:
        return nominal
    return vout


def nominal_output(code=CODE):
    return trim.TARGET * (1 + 0.035 * (code - 3.5))


def judge(wave, plan, vin):
    """Output, PTAT current and error after each release of one supply's run."""
    time = wave["time"]
    figures = {}
    for case in plan.cases:
        figures[f"vout_v_{case}"] = average(time, wave["vout"], plan.judged[case], WINDOW)
        figures[f"ip_na_{case}"] = average(time, wave["monitor"], plan.judged[case], WINDOW) * 1e9
    reference = reference_level(figures["vout_v_fast"], nominal_output())
    for case in plan.cases[1:]:
        figures[f"error_pct_{case}"] = abs(figures[f"vout_v_{case}"] - reference) / reference * 100
    figures["shut_na"] = average(time, wave["monitor"], plan.shut, HOLD / 2) * 1e9

    counts = [transitions(time, wave[line], vin / 2, start, stop + HOLD) for start, stop in plan.ramps for line in ("pdi", "pdb")]
    figures["transition_error"] = max(abs(count - 1) for count in counts)
    return figures


def case_names(train=True):
    """Names of one supply's figures, before the supply's suffix."""
    cases = CASES if train else CASES[:-1]
    names = [f"{kind}_{case}" for case in cases for kind in ("vout_v", "ip_na")]
    names += [f"error_pct_{case}" for case in cases[1:]]
    return names + ["shut_na", "transition_error"]


def figure_names(trains=SUPPLIES):
    """Every figure the bench prints with the train at the given supplies."""
    names = ["ramp_ms", "trim_code"]
    names += [f"{name}_{supply_name(vin)}" for vin in SUPPLIES for name in case_names(vin in trains)]
    return names + ["release_error_pct", "ip_min_na"]


def summary(runs):
    """Worst output error and lowest PTAT current over every release of every supply."""
    if not runs:
        raise MeasureError("no supply was run")
    errors = [value for figures in runs.values() for name, value in figures.items() if name.startswith("error_pct_")]
    currents = [value for figures in runs.values() for name, value in figures.items() if name.startswith("ip_na_")]
    if not all(math.isfinite(value) for value in errors + currents):
        raise MeasureError("a release gave a non-finite figure")
    return {"release_error_pct": max(errors), "ip_min_na": min(currents)}


def read_wave(path):
    time, vectors = read_wrdata(path, len(COLUMNS))
    return {"time": time, **dict(zip(COLUMNS, vectors))}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(setting, vin, plan):
    name = f"pdslow_{supply_name(vin)}"
    wave = setting.folder / f"{name}.dat"
    simulate_stepped("benches/pdslow.sp", setting, name, VIN=f"{vin:g}", ILOAD=f"{ILOAD:g}", PD=plan.pwl(vin),
                     STEP=STEP, STOP=f"{plan.stop:.9g}", WAVE=wave.name, **trim.ties(CODE))
    return judge(read_wave(wave), plan, vin)


def main():
    try:
        setting = spicerun.Setting()
        ramp = ramp_length()
        trains = train_supplies(setting.vdd)
        print(f"ramp_ms = {ramp * 1e3:g}")
        print(f"trim_code = {CODE}")
        with ThreadPoolExecutor(max_workers=len(SUPPLIES)) as pool:
            jobs = {vin: pool.submit(run, setting, vin, Plan(ramp, vin in trains)) for vin in SUPPLIES}
            runs = {vin: job.result() for vin, job in jobs.items()}
        for vin in SUPPLIES:
            for name, value in runs[vin].items():
                print(f"{name}_{supply_name(vin)} = {value:.6g}")
        for name, value in summary(runs).items():
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        spicerun.fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
