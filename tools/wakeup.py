#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wakeup.py  trimmed wake-up time and peak from PD release
# ------------------------------------------------------------------------------

import os
import sys

import spicerun
import trim
from measure import MeasureError, closest_code, peak, read_wrdata, settle_time, value_at

RELEASE = 1e-3
STOP = 11e-3
FINAL_WINDOW = 1e-3
SETTLED_DRIFT = 0.002
BAND = 0.02


def judge(time, vout, supply_current):
    """Settling time to the 2% band, peak output and peak input current after release."""
    final = sum(value_at(time, vout, STOP - FINAL_WINDOW * share) for share in (0.0, 0.25, 0.5, 0.75, 1.0)) / 5
    drift = abs(value_at(time, vout, STOP - FINAL_WINDOW) - value_at(time, vout, STOP))
    if drift > SETTLED_DRIFT * abs(final):
        raise MeasureError(f"output still moves {drift * 1e3:.2f} mV over the last millisecond, so it has no final value")
    return {
        "settle_ms": settle_time(time, vout, RELEASE, final, BAND) * 1e3,
        "peak_v": peak(time, vout, RELEASE, STOP),
        "final_v": final,
        "charge_ua": peak(time, -supply_current, RELEASE, STOP) * 1e6,
    }


def main():
    try:
        setting = spicerun.Setting()
        load = os.environ.get("SIGNOFF_ILOAD")
        if load is None:
            raise MeasureError("SIGNOFF_ILOAD is unset; the wake-up row names its load")
        code = closest_code(trim.search(setting), trim.TARGET)
        wave = setting.folder / "wakeup.dat"
        text = spicerun.render("benches/wakeup.sp", setting, ILOAD=load, STOP=f"{STOP:.9g}", WAVE=wave.name, **trim.ties(code))
        spicerun.simulate(text, setting.folder, "wakeup")
        time, (vout, supply_current) = read_wrdata(wave, 2)
        print(f"trim_code = {code}")
        for name, value in judge(time, vout, supply_current).items():
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        spicerun.fail(str(error))


if __name__ == "__main__":
    sys.exit(main())
