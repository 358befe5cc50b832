#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gmid.py  gm/ID tables of the SG13G2 MOS devices
# ------------------------------------------------------------------------------
"""Sweep each device in ngspice and write gm/ID against current density.

Each table holds, for one device and length, the gate-source voltage, the drain
current per square (ID / (W/L)), gm/ID and the intrinsic gain gm/gds, at the
corner given on the command line.
"""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

MODELS = "{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"

DEVICES = {
    "hv_nmos": ("sg13_hv_nmos", +1, [0.45, 1.0, 2.0, 5.0, 10.0]),
    "hv_pmos": ("sg13_hv_pmos", -1, [0.4, 1.0, 2.0, 5.0, 10.0]),
    "lv_nmos": ("sg13_lv_nmos", +1, [0.13, 0.5, 1.0, 2.0, 5.0]),
    "lv_pmos": ("sg13_lv_pmos", -1, [0.13, 0.5, 1.0, 2.0, 5.0]),
}

CORNERS = {
    "tt": ("tt", 27.0),
    "ss": ("ss", 0.0),
    "ff": ("ff", 70.0),
}

WIDTH_UM = 2.0
VDS = 0.6


def deck(model, sign, length_um, corner, temp, pdk, output):
    process = CORNERS[corner][0]
    models = MODELS.format(pdk=pdk)
    return f"""gm/ID sweep {model} L={length_um}u
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerMOShv.lib mos_{process}
.temp {temp}
Vd d 0 {sign * VDS}
Vg g 0 0
XM d g 0 0 {model} w={WIDTH_UM}u l={length_um}u
.control
set num_threads=1
dc Vg 0 {sign * 1.5} {sign * 0.005}
let id = {-sign} * i(Vd)
wrdata {output} id
alter Vd dc = {sign * (VDS + 0.05)}
dc Vg 0 {sign * 1.5} {sign * 0.005}
let id2 = {-sign} * i(Vd)
wrdata {output}.ds id2
.endc
.end
"""


def read_wrdata(path):
    rows = np.loadtxt(path)
    if rows.ndim != 2 or rows.shape[1] < 2:
        raise ValueError(f"{path}: not a two-column wrdata file")
    return np.abs(rows[:, 0]), rows[:, 1]


def tables(vgs, current, current_shifted, aspect):
    """gm/ID, current per square and gm/gds from two sweeps 50 mV apart in VDS."""
    if len(vgs) < 3 or np.any(current <= 0):
        raise ValueError("sweep has too few points or a non-positive current")
    gm = np.gradient(current, vgs)
    gds = (current_shifted - current) / 0.05
    return {
        "vgs": vgs,
        "id_per_square": current / aspect,
        "gm_id": gm / current,
        "gm_gds": np.where(gds > 0, gm / np.maximum(gds, 1e-30), np.nan),
    }


def run(device, length_um, corner, pdk, folder):
    model, sign, _ = DEVICES[device]
    temp = CORNERS[corner][1]
    output = folder / f"{device}_{length_um}.dat"
    text = deck(model, sign, length_um, corner, temp, pdk, output)
    deck_path = folder / f"{device}_{length_um}.sp"
    deck_path.write_text(text)
    init = folder / ".spiceinit"
    if not init.exists():
        lines = [f"osdi {path}" for path in sorted(Path(OSDI.format(pdk=pdk)).glob("*.osdi"))]
        init.write_text("\n".join(lines + ["set num_threads=1"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not output.exists():
        raise RuntimeError(f"ngspice failed for {device} L={length_um}u:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    vgs, current = read_wrdata(output)
    _, shifted = read_wrdata(Path(str(output) + ".ds"))
    return tables(vgs, current, shifted, WIDTH_UM / length_um)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("gmid.py: PDK_ROOT is not set")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        for device, (_, _, lengths) in DEVICES.items():
            path = out / f"{device}_{args.corner}.csv"
            with path.open("w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["l_um", "vgs_v", "id_per_square_a", "gm_id_per_v", "gm_gds"])
                for length in lengths:
                    columns = run(device, length, args.corner, pdk, Path(scratch))
                    for row in zip(*columns.values()):
                        writer.writerow([length, *(f"{value:.6g}" for value in row)])
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
