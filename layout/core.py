#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py  drawn core of keireg: ptat, vref and erramp
# ------------------------------------------------------------------------------
# Run with a Python that has klayout and gdstk (make layout builds one).

import argparse
import os
import sys
import tempfile
from pathlib import Path

import gdstk

PCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(PCELLS), str(PCELLS / "pycell4klayout-api/source/python")]

import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
THICKOX   = (44, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS   = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]
LABEL_DATATYPE = 25

# ------------------------------------------------------------------------------
# Rules (um), from the kit's DRC deck
# ------------------------------------------------------------------------------

CONT_SIZE      = 0.16
CONT_SPACE     = 0.18
CONT_TO_ACTIV  = 0.14    # poly contact to Activ
POLY_OVER_CONT = 0.07
ACTIV_OVER_CONT = 0.07
METAL1_WIDTH   = 0.16
METAL1_SPACE   = 0.18
METAL_WIDTH    = 0.20    # Metal2 to Metal5
METAL_SPACE    = 0.21
VIA_SIZE       = 0.19
VIA_SPACE      = 0.22
VIA_SIDE       = 0.01    # metal enclosure of a via on two opposite sides
VIA_END        = 0.05    # and on the other two
TOPVIA1_SIZE   = 0.42
TOPVIA1_SPACE  = 0.42
TOPVIA1_ENCLOSURE = 0.10  # Metal5 below
TOPMETAL1_ENCLOSURE = 0.42
TOPMETAL1_WIDTH = 1.64
NWELL_OVER_TIE = 0.62    # NW.e1, tie among thick-oxide devices
GRID           = 0.005


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

class Kit:
    """The kit's PCells, drawn by KLayout one at a time and read into gdstk."""

    def __init__(self, library):
        self.library = library
        self.layout = kdb.Layout()
        self.layout.technology_name = "sg13g2"
        self.holder = self.layout.create_cell("holder")
        self.pending = {}
        self.cells = {}

    def cell(self, kind, **params):
        """gdstk cell of one PCell variant; params in metres with SI suffixes, as strings."""
        name = kind + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items())).replace(".", "p")
        if name not in self.cells and name not in self.pending:
            drawn = self.layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
            if drawn is None:
                raise RuntimeError(f"the kit has no PCell {kind}")
            self.holder.insert(kdb.CellInstArray(drawn.cell_index(), kdb.Trans()))
            self.pending[name] = drawn.cell_index()
        if name in self.pending:
            self.flush()
        return self.cells[name]

    def flush(self):
        # KLayout drops bare or renamed PCell cells from a file, so every variant is
        # written under the holder and renamed on the gdstk side.
        options = kdb.SaveLayoutOptions()
        options.write_context_info = False
        with tempfile.TemporaryDirectory() as scratch:
            path = Path(scratch) / "pcells.gds"
            self.layout.write(str(path), options)
            read = gdstk.read_gds(str(path))
        by_name = {cell.name: cell for cell in read.cells}
        for name, index in self.pending.items():
            cell = by_name[self.layout.cell(index).name].copy(name)
            self.cells[name] = cell
            self.library.add(cell)
        self.pending = {}


class Device:
    """A placed kit device and its terminals, in the parent's coordinates."""

    def __init__(self, reference):
        self.reference = reference
        self.strips = sorted(boxes(reference, METAL1), key=lambda box: (box[0], box[1]))
        self.gates = sorted(boxes(reference, GATPOLY), key=lambda box: (box[0], box[1]))
        self.active = bbox_of(boxes(reference, ACTIV))

    @property
    def bbox(self):
        (x0, y0), (x1, y1) = self.reference.bounding_box()
        return x0, y0, x1, y1


def boxes(reference, layer):
    return [bbox_of([polygon]) for polygon in reference.get_polygons(layer=layer[0], datatype=layer[1])]


def bbox_of(shapes):
    if not shapes:
        return None
    points = []
    for shape in shapes:
        if isinstance(shape, tuple):
            points += [(shape[0], shape[1]), (shape[2], shape[3])]
        else:
            points += [tuple(point) for point in shape.points]
    xs, ys = zip(*points)
    return snap(min(xs)), snap(min(ys)), snap(max(xs)), snap(max(ys))


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    """One leaf cell: kit devices, wires, vias, taps and port labels."""

    def __init__(self, library, kit, name):
        self.kit = kit
        self.cell = library.new_cell(name)

    def place(self, kind, x, y, rotation=0, mirror=False, **params):
        reference = gdstk.Reference(self.kit.cell(kind, **params), (x, y), rotation=rotation * 3.141592653589793 / 180,
                                    x_reflection=mirror)
        self.cell.add(reference)
        return Device(reference)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def wire(self, layer, points, width):
        """Manhattan wire through points, square ends extended by half the width."""
        path = gdstk.FlexPath([(snap(x), snap(y)) for x, y in points], width, ends="extended", joins="natural",
                              layer=layer[0], datatype=layer[1])
        self.cell.add(*path.to_polygons())

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_DATATYPE))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """Square via stack centred on (x, y) from metal bottom to metal top, with pads."""
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high):
            cut = VIAS[level]
            size, space = (TOPVIA1_SIZE, TOPVIA1_SPACE) if cut == TOPVIA1 else (VIA_SIZE, VIA_SPACE)
            pitch = size + space
            width = columns * size + (columns - 1) * space
            height = rows * size + (rows - 1) * space
            for column in range(columns):
                for row in range(rows):
                    cx = x - width / 2 + size / 2 + column * pitch
                    cy = y - height / 2 + size / 2 + row * pitch
                    self.rect(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
            for metal in (METALS[level], METALS[level + 1]):
                self.pad(metal, x, y, width, height, cut)

    def pad(self, metal, x, y, width, height, cut):
        if cut == TOPVIA1:
            margin = TOPMETAL1_ENCLOSURE if metal == TOPMETAL1 else TOPVIA1_ENCLOSURE
            half_x = half_y = max(width / 2 + margin, (TOPMETAL1_WIDTH / 2 if metal == TOPMETAL1 else 0))
        else:
            half_x, half_y = width / 2 + VIA_END, height / 2 + VIA_END
        self.rect(metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def contacts(self, x0, y0, x1, y1):
        """Contact row or column filling a box, centred, at the minimum pitch."""
        pitch = CONT_SIZE + CONT_SPACE
        columns = max(1, int((x1 - x0 - CONT_SIZE) / pitch + 1e-9) + 1)
        rows = max(1, int((y1 - y0 - CONT_SIZE) / pitch + 1e-9) + 1)
        left = (x0 + x1) / 2 - (columns * pitch - CONT_SPACE) / 2
        bottom = (y0 + y1) / 2 - (rows * pitch - CONT_SPACE) / 2
        for column in range(columns):
            for row in range(rows):
                cx, cy = left + column * pitch, bottom + row * pitch
                self.rect(CONT, cx, cy, cx + CONT_SIZE, cy + CONT_SIZE)

    def gate_strap(self, device, side="top", extra=0.0):
        """Poly strap across every finger beyond the active area, with contacts.

        Returns the Metal1 bar over the contacts (x0, y0, x1, y1). extra moves the
        strap further from the active area, for a wire between them.
        """
        _, ay0, _, ay1 = device.active
        gx0 = min(gate[0] for gate in device.gates)
        gx1 = max(gate[2] for gate in device.gates)
        sign = 1 if side == "top" else -1
        edge = ay1 if side == "top" else ay0
        # the bar's Metal1 keeps its space from the source and drain strips
        near = edge + sign * (max(CONT_TO_ACTIV, METAL1_SPACE + VIA_END) + extra)
        far = near + sign * CONT_SIZE
        self.rect(GATPOLY, gx0, near - sign * POLY_OVER_CONT, gx1, far + sign * POLY_OVER_CONT)
        for gate in device.gates:
            self.rect(GATPOLY, gate[0], edge, gate[2], far + sign * POLY_OVER_CONT)
            self.contacts(gate[0] + POLY_OVER_CONT, min(near, far), gate[2] - POLY_OVER_CONT, max(near, far))
        bar = (gx0, min(near, far) - VIA_END, gx1, max(near, far) + VIA_END)
        self.rect(METAL1, *bar)
        return bar

    def substrate_tap(self, x0, y0, x1, y1):
        self.rect(ACTIV, x0, y0, x1, y1)
        self.rect(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        self.contacts(x0 + ACTIV_OVER_CONT, y0 + ACTIV_OVER_CONT, x1 - ACTIV_OVER_CONT, y1 - ACTIV_OVER_CONT)
        self.rect(METAL1, x0, y0, x1, y1)

    def well_tap(self, x0, y0, x1, y1):
        """n-well tie; the caller draws the NWell around it (NWELL_OVER_TIE)."""
        self.rect(ACTIV, x0, y0, x1, y1)
        self.contacts(x0 + ACTIV_OVER_CONT, y0 + ACTIV_OVER_CONT, x1 - ACTIV_OVER_CONT, y1 - ACTIV_OVER_CONT)
        self.rect(METAL1, x0, y0, x1, y1)


def write(library, cell, path):
    """GDS of one top cell with everything below it."""
    out = gdstk.Library(unit=library.unit, precision=library.precision)
    for dependency in [cell, *cell.dependencies(True)]:
        out.add(dependency)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(str(path))


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

DRAWERS = {}


def drawer(name):
    def register(function):
        DRAWERS[name] = function
        return function
    return register


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the keireg core cells.")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    parser.add_argument("cells", nargs="*", default=["ptat", "vref", "erramp"])
    args = parser.parse_args()
    unknown = [name for name in args.cells if name not in DRAWERS]
    if unknown:
        sys.exit(f"core.py: no drawing for {', '.join(unknown)}")
    library = gdstk.Library()
    kit = Kit(library)
    out = Path(args.out)
    for name in args.cells:
        write(library, DRAWERS[name](library, kit), out / f"{name}.gds")
        print(f"wrote {out / name}.gds")


if __name__ == "__main__":
    main()
