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
NSD       = (7, 0)
EXTBLOCK  = (111, 0)
POLYRES   = (128, 0)
SUBSTRATE = (40, 25)   # Magic reads a shape here as p-well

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
INNER_PAD      = VIA_SIZE + 2 * VIA_END   # square via pad
INNER_PAD_LENGTH = 0.60  # stretched pad, over the Metal2 to Metal5 minimum area of 0.144 um2
PAD_LENGTH     = 0.40    # stretched Metal1 via pad, over the Metal1 minimum area of 0.09 um2
SHARED         = 0.3     # contact column that abutted devices share

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

RAIL           = 1.2     # VSS rail height
TRACK          = 0.3     # Metal2 to Metal4 signal width
RHIGH          = dict(w="0.5u", l="20.7u", b="4")   # one segment of R_P or R_T
RHIGH_BODY     = 3.22    # body width of a segment
RHIGH_PITCH    = 3.40    # so the strips keep one pitch across segment joins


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
        # The lv pmos PCell draws its strips and gate twice.
        self.reference = reference
        self.strips = sorted(set(boxes(reference, METAL1)), key=lambda box: (box[0], box[1]))
        self.gates = sorted(set(boxes(reference, GATPOLY)), key=lambda box: (box[0], box[1]))
        self.active = bbox_of(boxes(reference, ACTIV))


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


def centre_x(box):
    return (box[0] + box[2]) / 2


def centre_y(box):
    return (box[1] + box[3]) / 2


def centre(box):
    return centre_x(box), centre_y(box)


def um(value):
    return f"{value:g}u"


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

    def wire(self, layer, points, width=TRACK):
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

    def stack(self, x, y, bottom, top, along="y"):
        """Via stack whose inner pads are stretched along x or y to the metals' minimum area."""
        self.via(x, y, bottom, top)
        for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            if metal == METAL5 and top == TOPMETAL1:
                continue    # TopVia1's own Metal5 pad is large enough
            if along == "y":
                self.rect(metal, x - INNER_PAD / 2, y - INNER_PAD_LENGTH / 2, x + INNER_PAD / 2, y + INNER_PAD_LENGTH / 2)
            else:
                self.rect(metal, x - INNER_PAD_LENGTH / 2, y - INNER_PAD / 2, x + INNER_PAD_LENGTH / 2, y + INNER_PAD / 2)

    def gate_tab(self, device, x, side="top"):
        """One poly contact beside a single long gate, at x; returns the contact's centre.

        The Metal1 pad is large enough for a via on it.
        """
        _, ay0, _, ay1 = device.active
        sign = 1 if side == "top" else -1
        edge = ay1 if side == "top" else ay0
        centre = edge + sign * (CONT_TO_ACTIV + CONT_SIZE / 2)
        reach = edge + sign * (CONT_TO_ACTIV + CONT_SIZE + POLY_OVER_CONT)
        half = CONT_SIZE / 2 + POLY_OVER_CONT
        self.rect(GATPOLY, x - half, edge, x + half, reach)
        self.rect(CONT, x - CONT_SIZE / 2, centre - CONT_SIZE / 2, x + CONT_SIZE / 2, centre + CONT_SIZE / 2)
        self.rect(METAL1, x - PAD_LENGTH / 2, centre - INNER_PAD / 2, x + PAD_LENGTH / 2, centre + INNER_PAD / 2)
        return x, centre

    def gate_line(self, devices, side="top"):
        """Gate straps of devices in a row, joined into one Metal1 bar; returns the straps."""
        bars = [self.gate_strap(device, side) for device in devices]
        self.rect(METAL1, bars[0][0], bars[0][1], bars[-1][2], bars[-1][3])
        return bars

    def strip_pad(self, strip, y=None, along="x"):
        """Metal1 pad for a via on a source or drain strip, stretched along x or y (M1.d)."""
        x, middle = centre(strip)
        y = middle if y is None else y
        half_x, half_y = (PAD_LENGTH / 2, INNER_PAD / 2) if along == "x" else (INNER_PAD / 2, PAD_LENGTH / 2)
        self.rect(METAL1, x - half_x, y - half_y, x + half_x, y + half_y)
        return x, y

    def strip_via(self, strip, y=None, top=METAL2, along="x"):
        """Via stack on a strip's pad, at y or the strip's middle."""
        x, y = self.strip_pad(strip, y, along)
        self.stack(x, y, METAL1, top)
        return x, y

    def widen(self, strip):
        """Metal1 over the gates' edges, for a shared strip without a via."""
        x = centre_x(strip)
        self.rect(METAL1, x - PAD_LENGTH / 2, strip[1], x + PAD_LENGTH / 2, strip[3])

    def abutted(self, kind, x, y, sizes):
        """Devices in one diffusion, each sharing a strip with the next; returns them and the strips."""
        devices = []
        for size in sizes:
            device = self.place(kind, x, y, **{"ng": "1", **size})
            devices.append(device)
            x += device.active[2] - device.active[0] - SHARED
        strips = [devices[0].strips[0]] + [device.strips[-1] for device in devices]
        return devices, strips

    def tie_dummy(self, device):
        """Gate strap of a dummy above its active area, joined on Metal1 to both strips."""
        bar = self.gate_strap(device, "top")
        left, right = device.strips
        self.rect(METAL1, left[0], device.active[3] - 0.1, bar[0] + 0.3, bar[3])
        self.rect(METAL1, bar[2] - 0.3, device.active[3] - 0.1, right[2], bar[3])
        return bar

    def implant_fill(self, devices, layer=PSD):
        """One implant box over devices, so their own boxes leave no notches between them."""
        self.rect(layer, *bbox_of([box for device in devices for box in boxes(device.reference, layer)]))

    def thick_well(self, x0, y0, x1, y1):
        self.rect(NWELL, x0, y0, x1, y1)
        self.rect(THICKOX, x0, y0, x1, y1)

    def rhigh_row(self, x, y, count, mirrored, dummies=()):
        """Row of rhigh segments from x, every other one mirrored so that neighbours meet head to head.

        Positions of parity mirrored are mirrored. Returns each segment's lower and
        upper heads.
        """
        segments = [self.rhigh_segment(x + position * RHIGH_PITCH, y, position % 2 == mirrored, position in dummies)
                    for position in range(count)]

        # The segments' implants leave notches between heads, so one block covers the row.
        for layer in (PSD, NSD, EXTBLOCK):
            self.rect(layer, x - 0.18, y - 0.61, x + (count - 1) * RHIGH_PITCH + RHIGH_BODY + 0.18, y + 22.45)
        return segments

    def rhigh_segment(self, x, y, mirrored, dummy=False):
        """rhigh segment with its body's left edge at x; returns its lower and upper heads."""
        cell = self.kit.cell("rhigh", **RHIGH)
        if dummy:
            cell = self.dummy_rhigh(cell)
        origin, rotation = ((x + RHIGH_BODY, y), 3.141592653589793) if mirrored else ((x, y), 0)
        reference = gdstk.Reference(cell, origin, rotation=rotation, x_reflection=mirrored)
        self.cell.add(reference)
        heads = sorted(Device(reference).strips, key=lambda box: box[1])
        return heads[0], heads[-1]

    def dummy_rhigh(self, cell):
        """The segment with its body on GatPoly instead of PolyRes.

        The masks are the same, but Magic reads the body as poly wire. A shorted rhigh
        comes out of Magic with an undefined width, which the sign-off refuses.
        """
        name = cell.name + "_dummy"
        if name not in self.kit.cells:
            copy = cell.copy(name, deep_copy=True)
            for polygon in copy.polygons:
                if (polygon.layer, polygon.datatype) == POLYRES:
                    polygon.layer, polygon.datatype = GATPOLY
            self.kit.cells[name] = copy
        return self.kit.cells[name]

    def series(self, segments, first, last, end):
        """Joins segments first to last head to head, from first's head end (0 lower, 1 upper)."""
        for position in range(first, last):
            side = end if (position - first) % 2 == 0 else 1 - end
            left, right = segments[position][side], segments[position + 1][side]
            self.rect(METAL1, left[0], left[1], right[2], right[3])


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
# ptat
# ------------------------------------------------------------------------------

CARM_W      = 7.0     # Xcarm, arm_n to VSS (um)
CARM_L      = 7.0
CARM_VIN_W  = 4.0     # Xcarm_vin, arm_n to VIN (um)
CARM_VIN_L  = 4.0

PTAT_WIDTH  = 86.2
VIN_Y       = 31.44   # VIN rail, lower edge
VIN_HEIGHT  = 1.8
STACK_PITCH = 1.1     # long single gates, one above the other

RP_Y        = 2.4
RP_X        = PTAT_WIDTH - 1.2 - 9 * RHIGH_PITCH - RHIGH_BODY   # left edge of the row, dummies included

# Metal4 bus heights. PG runs between a VIN shield and PC, and ngate and ncasc
# stay two empty tracks below the shield.
BUS = {"ngate": 18.2, "ncasc": 19.0, "VIN": 21.4, "PG": 22.2, "PC": 23.0, "arm_n": 23.8, "kick_s": 24.6,
       "PDI": 25.4}
VIN_TIE     = PTAT_WIDTH - 0.8   # the shield's Metal5 riser to the VIN rail


def long_stack(d, kind, x, top, count, size, tab_x, first=1):
    """Single long gates one above the other, joined in series at alternate ends.

    Device 0 is at the top and meets device 1 on side first (0 left, 1 right).
    Returns the devices, the free strips of the top and bottom devices, and the
    gate tabs, each above its active area.
    """
    devices = [d.place(kind, x, top - index * STACK_PITCH, ng="1", **size) for index in range(count)]
    sides = [first if index % 2 == 0 else 1 - first for index in range(count - 1)]
    for index, side in enumerate(sides):
        upper, lower = devices[index].strips[side], devices[index + 1].strips[side]
        d.rect(METAL1, lower[0], lower[1], upper[2], upper[3])
    tabs = [d.gate_tab(device, tab_x(index)) for index, device in enumerate(devices)]
    return devices, devices[0].strips[1 - sides[0]], devices[-1].strips[1 - sides[-1]], tabs


def vin_riser(d, x, y):
    """Metal2 from a strip at (x, y) up to the VIN rail."""
    d.via(x, y, METAL1, METAL2)
    d.wire(METAL2, [(x, y), (x, VIN_Y + 0.9)])
    d.via(x, VIN_Y + 0.9, METAL1, METAL2)


class Buses:
    """Metal4 buses joined to their pins by Metal3 drops."""

    def __init__(self, d):
        self.d = d
        self.span = {}

    def drop(self, net, x, y, layer=METAL1, along="y"):
        bus = BUS[net]
        if layer != METAL3:
            self.d.stack(x, y, layer, METAL3, along)
        if abs(y - bus) > 1e-6:
            self.d.wire(METAL3, [(x, y), (x, bus)])
        self.d.via(x, bus, METAL3, METAL4)
        self.reach(net, x)

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.span.items():
            self.d.wire(METAL4, [(low, BUS[net]), (high, BUS[net])])


@drawer("ptat")
def draw_ptat(library, kit):
    d = Drawing(library, kit, "ptat")
    buses = Buses(d)
    width = PTAT_WIDTH
    vin_top = VIN_Y + VIN_HEIGHT

    # VSS rail and frame
    d.rect(METAL1, 0, 0, width, RAIL)
    d.substrate_tap(0.3, 0.25, width - 0.3, 0.8)
    d.rect(METAL1, 0.3, 0, 0.8, 30.84)
    d.substrate_tap(0.3, 1.45, 0.8, 30.6)
    d.rect(METAL1, 40.7, 0, 41.2, 20.08)
    d.substrate_tap(40.7, 1.45, 41.2, 19.5)

    # --------------------------------------------------------------------------
    # PTAT pair, 3 x 3 with Xn1 in the centre, in a ring of dummies
    # --------------------------------------------------------------------------
    # Each unit is two 4 um fingers on a shared drain.
    columns = [1.5, 6.68, 16.24, 25.80, 35.36]
    rows = [1.64, 3.64, 8.64, 13.64, 18.64]
    unit = dict(w="8u", l="4u", ng="2")
    units = {}
    for row in (1, 2, 3):
        y = rows[row]
        for column in (1, 2, 3):
            units[row, column] = d.place("nmosHV", columns[column], y, **unit)
        units[row, "bar"] = d.gate_line([units[row, column] for column in (1, 2, 3)])[0]

        # dummy columns, all on VSS
        for column, frame in ((0, 0.3), (4, 41.2)):
            dummy = d.place("nmosHV", columns[column], y, w="4u", l="4u", ng="1")
            bar = d.gate_strap(dummy, "top")
            outer = dummy.strips[0] if column == 0 else dummy.strips[1]
            d.rect(METAL1, dummy.strips[0][0], dummy.active[3], dummy.strips[1][2], bar[3])
            d.rect(METAL1, frame, outer[1], outer[2] if column == 0 else outer[0], outer[3])

    for row, side in ((0, "bottom"), (4, "top")):
        y = rows[row]
        dummies = [d.place("nmosHV", columns[0], y, w="1u", l="4u", ng="1")]
        dummies += [d.place("nmosHV", columns[column], y, w="2u", l="4u", ng="2") for column in (1, 2, 3)]
        dummies.append(d.place("nmosHV", columns[4], y, w="1u", l="4u", ng="1"))
        for dummy in dummies:
            bar = d.gate_strap(dummy, side)
            x0, x1 = dummy.strips[0][0], dummy.strips[-1][2]
            if side == "bottom":
                d.rect(METAL1, x0, RAIL, x1, dummy.active[3])
            else:
                d.rect(METAL1, x0, dummy.active[1], x1, bar[3])
        if side == "top":
            d.rect(METAL1, 0.3, bar[1], 41.2, bar[3])

    # row tracks on Metal2
    x_vss, x_d1, x_ng, x_rtop, x_d8 = 17.5, 21.5, 23.0, 37.0, 38.0
    tracks = {1: {"rtop": 1.0, "d8": 3.0}, 2: {"rtop": 0.6, "d8": 1.4, "VSS": 2.2, "d1": 3.0},
              3: {"rtop": 1.0, "d8": 3.0}}
    nets = {}
    for row in (1, 2, 3):
        for column in (1, 2, 3):
            source, drain, source2 = units[row, column].strips
            if (row, column) == (2, 2):
                nets[row, column] = {"VSS": [source, source2], "d1": [drain]}
            else:
                nets[row, column] = {"rtop": [source, source2], "d8": [drain]}
    ends = {"rtop": x_rtop, "d8": x_d8, "VSS": x_vss, "d1": x_d1}
    d8_track_y = {}
    for row in (1, 2, 3):
        for net, offset in tracks[row].items():
            y = rows[row] + offset
            strips = [strip for column in (1, 2, 3) for strip in nets[row, column].get(net, [])]
            xs = [centre_x(strip) for strip in strips]
            for x in xs:
                d.via(x, y, METAL1, METAL2)
            end = ends[net]
            d.wire(METAL2, [(min(xs + [end]), y), (max(xs + [end]), y)])
            d.via(end, y, METAL2, METAL3)
            if net == "d8":
                d8_track_y[row] = y
    rtop_ys = [rows[row] + tracks[row]["rtop"] for row in (1, 2, 3)]
    d8_ys = [d8_track_y[row] for row in (1, 2, 3)]
    d.wire(METAL3, [(x_rtop, rtop_ys[-1]), (x_rtop, 1.7)])
    d.wire(METAL3, [(x_d8, d8_ys[0]), (x_d8, d8_ys[-1])])

    # Xn1's source to the rail
    d.wire(METAL3, [(x_vss, rows[2] + 2.2), (x_vss, RAIL / 2)])
    d.stack(x_vss, RAIL / 2, METAL1, METAL3)

    # ngate: the three row straps
    for row in (1, 2, 3):
        d.stack(x_ng, centre_y(units[row, "bar"]), METAL1, METAL3, "x")
    d.wire(METAL3, [(x_ng, centre_y(units[1, "bar"])), (x_ng, BUS["ngate"])])
    d.via(x_ng, BUS["ngate"], METAL3, METAL4)
    buses.reach("ngate", x_ng)

    # --------------------------------------------------------------------------
    # NMOS cascodes
    # --------------------------------------------------------------------------
    # Xnc8a to Xnc8d are the four fingers of one device, right of Xnc1 on one gate
    # line, just under the buses. PG has the two inner strips, which leave over the
    # top on Metal1 and climb straight to the PG bus.
    cascode_row = 17.64
    xnc1 = d.place("nmosHV", 42.0, cascode_row, w="1u", l="1u", ng="1")
    xnc8 = d.place("nmosHV", 44.3, cascode_row, w="8u", l="1u", ng="4")
    ncasc_bar = d.gate_line([xnc1, xnc8], "bottom")[0]
    x_ncasc = 41.7
    d.rect(METAL1, x_ncasc - INNER_PAD / 2, ncasc_bar[1], ncasc_bar[0], ncasc_bar[3])
    buses.drop("ncasc", x_ncasc, centre_y(ncasc_bar), along="x")

    # d8 across the lower half, from the pair's d8 riser
    d8_y = cascode_row + 0.26
    d.wire(METAL3, [(x_d8, d8_ys[-1]), (x_d8, d8_y)])
    d.via(x_d8, d8_y, METAL2, METAL3)
    for strip in xnc8.strips[0::2]:
        d.via(centre_x(strip), d8_y, METAL1, METAL2)
    d.wire(METAL2, [(x_d8, d8_y), (centre_x(xnc8.strips[-1]), d8_y)])

    # PG over the top on Metal1, then straight up
    pg_strips = xnc8.strips[1::2]
    pg_bar = (pg_strips[0][0], xnc8.active[3] + METAL1_SPACE, pg_strips[-1][2],
              xnc8.active[3] + METAL1_SPACE + INNER_PAD)
    d.rect(METAL1, *pg_bar)
    for strip in pg_strips:
        d.rect(METAL1, strip[0], strip[1], strip[2], pg_bar[3])
    x_pg, pg_y = centre_x(xnc8.strips[2]), centre_y(pg_bar)
    d.stack(x_pg, pg_y, METAL1, METAL3, "x")
    d.wire(METAL3, [(x_pg, pg_y), (x_pg, BUS["PG"])])

    # d1 above the pair's top unit row, ngate up from Xnc1's drain
    d1_y = cascode_row + 0.86
    d.wire(METAL3, [(x_d1, rows[2] + 3.0), (x_d1, d1_y)])
    d.via(x_d1, d1_y, METAL2, METAL3)
    d.wire(METAL2, [(x_d1, d1_y), (centre_x(xnc1.strips[0]), d1_y)])
    d.via(centre_x(xnc1.strips[0]), d1_y, METAL1, METAL2)
    buses.drop("ngate", centre_x(xnc1.strips[1]), d1_y, along="x")

    # --------------------------------------------------------------------------
    # R_P row
    # --------------------------------------------------------------------------
    # Position 1 carries rtop and position 8 ends on VSS, both at the bottom;
    # positions 0 and 9 are dummies.
    segments = d.rhigh_row(RP_X, RP_Y, 10, 0)
    d.series(segments, 1, 8, 1)

    # Magic gives an rhigh over bare substrate the node of some unrelated well as
    # its body (VIN or PC here). The marker makes the row p-well, so the bodies
    # extract on VSS, as built and as in the schematic.
    d.rect(SUBSTRATE, RP_X - 0.2, RP_Y - 0.61, RP_X + 9 * RHIGH_PITCH + 3.42, RP_Y + 22.45)
    for position in (0, 8, 9):
        lower = segments[position][0]
        d.rect(METAL1, lower[0], RAIL / 2, lower[2], lower[3])
    for position in (0, 9):
        x, y = centre(segments[position][1])
        d.via(x, y, METAL1, METAL2)
        d.wire(METAL2, [(x, y), (x, RAIL / 2)])
        d.via(x, RAIL / 2, METAL1, METAL2)
    vss_head = segments[9][1]

    # rtop from the pair
    x_head, y_head = centre(segments[1][0])
    d.wire(METAL3, [(x_rtop, 1.7), (x_head, 1.7), (x_head, y_head)])
    d.stack(x_head, y_head, METAL1, METAL3)

    # --------------------------------------------------------------------------
    # PMOS mirror and its cascodes
    # --------------------------------------------------------------------------
    # Xp1 and Xp8 meet at the centre with their drains, each sharing its source
    # with an end dummy; Xpc1 and Xpc8 sit under the drains.
    mirror_y, cascode_y = 29.0, 26.1
    long_unit = dict(w="2u", l="10u")
    short_unit = dict(w="2u", l="2u")
    (dummy_a, xp1), _ = d.abutted("pmosHV", 41.98, mirror_y, [long_unit, long_unit])
    (xp8, dummy_b), _ = d.abutted("pmosHV", xp1.active[2] + 0.6, mirror_y, [long_unit, long_unit])
    pg_bars = d.gate_line([xp1, xp8], "bottom")
    for dummy in (dummy_a, dummy_b):
        d.gate_strap(dummy, "top")
        d.rect(METAL1, dummy.strips[0][0], dummy.active[3], dummy.strips[1][2], VIN_Y)

    xpc1 = d.place("pmosHV", xp1.active[2] - 2.68, cascode_y, ng="1", **short_unit)
    xpc8 = d.place("pmosHV", xp8.active[0], cascode_y, ng="1", **short_unit)
    pc_bars = d.gate_line([xpc1, xpc8], "bottom")
    for x in (xpc1.active[0] - 0.6 - 2.68, xpc8.active[2] + 0.6):
        dummy = d.place("pmosHV", x, cascode_y, ng="1", **short_unit)
        d.gate_strap(dummy, "bottom")
        d.rect(METAL1, dummy.strips[0][0], pc_bars[0][1], dummy.strips[1][2], dummy.active[1])
        strip = dummy.strips[0] if x < xpc1.active[0] else dummy.strips[1]
        vin_riser(d, centre_x(strip), cascode_y + 1.0)

    # mir1 and mir8 on Metal2 across the PG strap
    for lower, upper in ((xpc1.strips[1], xp1.strips[1]), (xpc8.strips[0], xp8.strips[0])):
        x = centre_x(lower)
        d.via(x, cascode_y + 1.5, METAL1, METAL2)
        d.via(x, mirror_y + 0.5, METAL1, METAL2)
        d.wire(METAL2, [(x, cascode_y + 1.5), (x, mirror_y + 0.5)])

    x_pg_right = centre_x(xpc8.strips[1])
    d.stack(x_pg_right, centre_y(pg_bars[1]), METAL1, METAL3, "x")
    buses.drop("PG", x_pg_right, cascode_y + 1.0)
    d.wire(METAL3, [(x_pg_right, cascode_y + 1.0), (x_pg_right, centre_y(pg_bars[1]))])
    buses.drop("ngate", centre_x(xpc1.strips[0]), cascode_y + 1.0)
    buses.drop("PC", 64.9, centre_y(pc_bars[1]), along="x")

    # --------------------------------------------------------------------------
    # Start-up detector Xdet and Xdet_c
    # --------------------------------------------------------------------------
    (xdet, xdet_c), _ = d.abutted("pmosHV", 42.3, cascode_y, [long_unit, short_unit])
    det_bar = d.gate_strap(xdet, "bottom")
    det_c_bar = d.gate_strap(xdet_c, "bottom")
    vin_riser(d, centre_x(xdet.strips[0]), cascode_y + 1.0)
    buses.drop("PG", x_pg, centre_y(det_bar), along="x")
    buses.drop("PC", centre_x(det_c_bar), centre_y(det_c_bar), along="x")
    buses.drop("arm_n", centre_x(xdet_c.strips[1]), cascode_y + 1.0)

    # --------------------------------------------------------------------------
    # Kick, power-down switches and PC clamp
    # --------------------------------------------------------------------------
    switch = dict(w="1u", l="0.5u")
    switch_y = 26.6
    (xkick_en, xinj_ng), _ = d.abutted("pmosHV", 70.2, switch_y, [switch, dict(w="1u", l="5u")])
    pdi_bar = d.gate_strap(xkick_en, "bottom")
    d.rect(METAL1, 69.75, pdi_bar[1], pdi_bar[2], pdi_bar[3])
    arm_bar = d.gate_strap(xinj_ng, "bottom")
    vin_riser(d, centre_x(xkick_en.strips[0]), switch_y + 0.5)
    buses.drop("PDI", 69.9, centre_y(pdi_bar), along="x")
    buses.drop("kick_s", centre_x(xkick_en.strips[1]), switch_y + 0.5)
    buses.drop("arm_n", 73.9, centre_y(arm_bar), along="x")
    buses.drop("ngate", centre_x(xinj_ng.strips[1]), switch_y + 0.5)

    (xpg_off, xpc_off), _ = d.abutted("pmosHV", 77.36, switch_y, [switch, switch])
    pdb_bars = [d.gate_strap(xpg_off, "bottom"), d.gate_strap(xpc_off, "bottom")]
    pdb_x = 79.9
    d.rect(METAL1, pdb_bars[0][0], pdb_bars[0][1], pdb_x + INNER_PAD / 2, pdb_bars[0][3])
    vin_riser(d, centre_x(xpg_off.strips[1]), switch_y + 0.5)
    buses.drop("PG", centre_x(xpg_off.strips[0]), switch_y + 0.5)
    buses.drop("PC", centre_x(xpc_off.strips[1]), switch_y + 0.5)
    pdb_y = centre_y(pdb_bars[0])
    d.stack(pdb_x, pdb_y, METAL1, METAL4)

    xpc_clamp = d.place("pmosHV", 82.0, switch_y, ng="1", w="0.3u", l="2u")
    clamp_bar = d.gate_strap(xpc_clamp, "top")
    d.strip_pad(xpc_clamp.strips[0])
    buses.drop("PC", centre_x(xpc_clamp.strips[0]), centre_y(xpc_clamp.active))
    buses.drop("PG", centre_x(clamp_bar), centre_y(clamp_bar), along="x")
    drain = xpc_clamp.strips[1]
    d.rect(METAL1, drain[0], vss_head[1], drain[2], drain[3])

    # --------------------------------------------------------------------------
    # Cascode bias chains, PMOS
    # --------------------------------------------------------------------------
    weak = dict(w="0.3u", l="10u")
    chain_top = 29.6

    # Xpcd1 (top, from VIN) to Xpcd8 (bottom, to PC), gates on a Metal2 spine
    x = 13.4
    spine = x + 5.34
    _, vin_end, pc_end, tabs = long_stack(d, "pmosHV", x, chain_top, 8, weak, lambda index: spine)
    d.rect(METAL1, vin_end[0], vin_end[1], vin_end[2], VIN_Y)
    for tab in tabs:
        d.via(*tab, METAL1, METAL2)
    x, y = d.strip_via(pc_end, along="y")
    d.wire(METAL2, [(x, y), (spine, y), (spine, tabs[0][1])])
    d.stack(spine, BUS["PC"], METAL2, METAL4)
    buses.reach("PC", spine)

    # Xncs1, Xncs2 (gates PG) and Xinj_nc (gate arm_n) into ncasc
    x = 25.0
    spine = x + 5.34
    chain, vin_end, kick_end, tabs = long_stack(d, "pmosHV", x, chain_top, 3, weak,
                                                lambda index: spine if index < 2 else spine + 2.0)
    d.rect(METAL1, vin_end[0], vin_end[1], vin_end[2], VIN_Y)
    for tab in tabs[:2]:
        d.via(*tab, METAL1, METAL2)
    d.wire(METAL2, [tabs[0], tabs[1]])
    buses.drop("PG", spine, tabs[1][1], METAL2)
    buses.drop("arm_n", *tabs[2])
    ncasc_link = chain[1].strips[0]
    buses.drop("ncasc", centre_x(ncasc_link), chain[2].active[3] + 0.4)
    buses.drop("kick_s", *d.strip_pad(kick_end, along="y"))

    # --------------------------------------------------------------------------
    # Cascode bias chain, NMOS, and the small NMOS
    # --------------------------------------------------------------------------
    x = 1.4
    spine = x + 5.34
    _, ncasc_end, vss_end, tabs = long_stack(d, "nmosHV", x, 25.2, 5, weak, lambda index: spine, first=0)
    for tab in tabs:
        d.via(*tab, METAL1, METAL2)
    x, y = d.strip_via(ncasc_end, along="y")
    d.wire(METAL2, [(x, y), (spine, y)])
    d.wire(METAL2, [tabs[0], (spine, BUS["ncasc"])])
    d.stack(spine, BUS["ncasc"], METAL2, METAL4)
    buses.reach("ncasc", spine)
    d.rect(METAL1, 0.3, vss_end[1], vss_end[2], vss_end[3])

    # Xpcs, gate ngate, into PC
    xpcs = d.place("nmosHV", 1.4, 27.0, ng="1", w="1u", l="4u")
    pcs_bar = d.gate_strap(xpcs, "bottom")
    d.rect(METAL1, 0.3, xpcs.active[1], xpcs.strips[0][2], xpcs.active[3])
    buses.drop("PC", centre_x(xpcs.strips[1]), centre_y(xpcs.active))

    # power-down switches on PDI, and Xarm_leak; their sources meet a VSS bar
    off_y = 29.0
    vss_bar = (0.3, 30.44, 8.0, 30.84)
    d.rect(METAL1, *vss_bar)
    xng_off = d.place("nmosHV", 1.4, off_y, ng="1", **switch)
    (xnc_off, xarm_pd), _ = d.abutted("nmosHV", 3.4, off_y, [switch, switch])
    bars = d.gate_line([xng_off, xnc_off, xarm_pd], "bottom")
    for strip in (xng_off.strips[0], xnc_off.strips[1]):
        d.rect(METAL1, strip[0], strip[1], strip[2], vss_bar[1])
    d.rect(METAL1, 0.3, xng_off.active[1], xng_off.strips[0][2], xng_off.active[3])
    xarm_leak = d.place("nmosHV", 6.4, off_y + 0.7, ng="1", w="0.3u", l="1u")
    leak_bar = d.gate_strap(xarm_leak, "top")
    d.rect(METAL1, leak_bar[0], leak_bar[1], xarm_leak.strips[1][2], vss_bar[1])
    d.rect(METAL1, xarm_leak.strips[1][0], xarm_leak.active[1], xarm_leak.strips[1][2], vss_bar[1])
    d.rect(METAL1, xarm_pd.strips[1][0], xarm_leak.active[1], xarm_leak.strips[0][2], xarm_leak.active[3])

    x_ngate = centre_x(xng_off.strips[1])
    buses.drop("ngate", x_ngate, off_y + 0.5)
    d.stack(x_ngate, centre_y(pcs_bar), METAL1, METAL3, "x")
    buses.drop("PDI", 3.0, centre_y(bars[0]), along="x")
    buses.drop("ncasc", centre_x(xnc_off.strips[0]), off_y + 0.5)
    buses.drop("arm_n", centre_x(xarm_pd.strips[1]), off_y + 0.85)

    # --------------------------------------------------------------------------
    # Start-up capacitors
    # --------------------------------------------------------------------------
    # Both top plates are arm_n on TopMetal1; Xcarm's bottom plate goes to the
    # frame, Xcarm_vin's up to the VIN rail.
    carm = d.place("cmim", 2.5, 4.0, w=um(CARM_W), l=um(CARM_L))
    carm_vin = d.place("cmim", 2.5, 13.0, w=um(CARM_VIN_W), l=um(CARM_VIN_L))
    plate = bbox_of(boxes(carm.reference, METAL5))
    d.rect(METAL5, 0.3, plate[1], plate[0] + 0.1, plate[1] + 0.6)
    d.stack(0.55, plate[1] + 0.3, METAL1, METAL5)
    plate_vin = bbox_of(boxes(carm_vin.reference, METAL5))
    d.rect(METAL5, plate_vin[0], plate_vin[3] - 0.1, plate_vin[0] + 1.1, VIN_Y + 1.2)
    d.stack(plate_vin[0] + 0.55, VIN_Y + 0.9, METAL1, METAL5)
    top = bbox_of(boxes(carm.reference, TOPMETAL1))
    top_vin = bbox_of(boxes(carm_vin.reference, TOPMETAL1))
    d.rect(TOPMETAL1, top[0], top[3] - 0.5, top[0] + 1.75, top_vin[1] + 0.5)
    d.rect(TOPMETAL1, top_vin[2] - 1.0, top_vin[1] + 0.6, 9.5, top_vin[3])
    d.rect(TOPMETAL1, 7.8, top_vin[1] + 0.6, 9.5, BUS["arm_n"] + 0.82)
    d.via(8.65, BUS["arm_n"], METAL5, TOPMETAL1)
    d.via(8.65, BUS["arm_n"], METAL4, METAL5)
    buses.reach("arm_n", 8.65)

    # --------------------------------------------------------------------------
    # Wells, thick oxide and the VIN rail
    # --------------------------------------------------------------------------
    d.rect(METAL1, 0, VIN_Y, width, vin_top)
    d.well_tap(13.4, VIN_Y + 0.45, width - 1.2, vin_top - 0.45)
    well_top = vin_top - 0.45 + NWELL_OVER_TIE + 0.03
    for x0, y0 in ((12.75, 20.5), (41.0, 25.2)):
        d.thick_well(x0, y0, width - 0.5, well_top)
    d.rect(PSD, 41.6, 25.7, 85.3, 31.4)
    d.rect(THICKOX, 1.1, 1.1, 50.4, 20.5)
    d.rect(THICKOX, 1.1, 20.5, 12.75, 31.0)

    # --------------------------------------------------------------------------
    # Buses and ports
    # --------------------------------------------------------------------------
    edge = width - TRACK / 2
    for net in ("PG", "PC", "PDI"):
        buses.reach(net, edge)
    buses.reach("VIN", buses.span["PG"][0])
    buses.reach("VIN", VIN_TIE)
    buses.draw()
    d.via(VIN_TIE, BUS["VIN"], METAL4, METAL5)
    d.wire(METAL5, [(VIN_TIE, BUS["VIN"]), (VIN_TIE, VIN_Y + 0.9)])
    d.stack(VIN_TIE, VIN_Y + 0.9, METAL1, METAL5)
    d.wire(METAL4, [(pdb_x, pdb_y), (edge, pdb_y)])
    for net in ("PG", "PC", "PDI"):
        d.label(METAL4, net, width - 0.2, BUS[net])
    d.label(METAL4, "PDB", width - 0.2, pdb_y)
    d.label(METAL1, "VIN", 0.6, VIN_Y + VIN_HEIGHT / 2)
    d.label(METAL1, "VSS", 0.6, RAIL / 2)
    return d.cell


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

CORE_CELLS = ("ptat", "vref", "erramp")
CORE_GAP   = 2.0     # between neighbouring cells
SHIELD_TIE = 30.0    # pitch of the shield's ties to VIN


def port(cell, name):
    """Metal layer and position of a port label in a cell's top."""
    for label in cell.labels:
        if label.text == name and label.texttype == LABEL_DATATYPE:
            return (label.layer, 0), label.origin
    raise RuntimeError(f"{cell.name} has no port {name}")


def rail(cell, name):
    """The Metal1 rail under a supply port's label."""
    _, (x, y) = port(cell, name)
    for polygon in cell.get_polygons(depth=0, layer=METAL1[0], datatype=METAL1[1]):
        box = bbox_of([polygon])
        if box[0] <= x <= box[2] and box[1] <= y <= box[3]:
            return box
    raise RuntimeError(f"{cell.name} has no rail under {name}")


def draw_core(library, kit, cells):
    """ptat, vref and erramp side by side, with PG and PC joined under a VIN shield.

    PG and PC cross vref on Metal4 level with erramp's pins, and reach ptat's and
    vref's pins through a Metal3 riser each in the gap next to ptat.
    """
    core = Drawing(library, kit, "core")
    x = 0.0
    origins = {}
    for name in CORE_CELLS:
        origins[name] = x
        core.cell.add(gdstk.Reference(cells[name], (x, 0)))
        x += cells[name].bounding_box()[1][0] + CORE_GAP
    ptat, vref, erramp = (cells[name] for name in CORE_CELLS)
    gap = origins["ptat"] + ptat.bounding_box()[1][0]
    end = origins["erramp"]

    # PG and PC, each wire ending on a cell's boundary
    runs = []
    for index, net in enumerate(("PG", "PC")):
        riser = gap + 0.6 + 0.8 * index
        ends = []
        for name in CORE_CELLS:
            layer, (_, y) = port(cells[name], net)
            if name == "ptat":
                target = gap + TRACK / 2
            else:
                target = origins[name] - TRACK / 2
            core.wire(layer, [(riser, y), (target, y)])
            if layer != METAL3:
                core.stack(riser, y, *sorted((layer, METAL3), key=METALS.index))
            ends.append(y)
        runs.append(ends[-1])
        core.wire(METAL3, [(riser, min(ends)), (riser, max(ends))])

    # VIN shield over the crossing and the risers, tied to vref's VIN rail
    low, high = min(runs) - 0.6, max(runs) + 0.6
    core.rect(METAL5, gap, low, end, high)
    risers = [min(port(cells[name], net)[1][1] for name in CORE_CELLS for net in ("PG", "PC")) - 0.6, high]
    core.rect(METAL5, gap, risers[0], gap + CORE_GAP, risers[1])
    vin_rail = rail(vref, "VIN")
    tie_y = (min(runs) + max(runs)) / 2
    assert vin_rail[1] + 0.2 < tie_y < vin_rail[3] - 0.2, "the shield's ties miss vref's VIN rail"
    tie = origins["vref"] + SHIELD_TIE / 2
    while tie < origins["vref"] + vin_rail[2] - 1.0:
        core.stack(tie, tie_y, METAL1, METAL5, "x")
        tie += SHIELD_TIE

    # Rails joined across the gaps where they line up
    for supply in ("VIN", "VSS"):
        for left, right in zip(CORE_CELLS, CORE_CELLS[1:]):
            a, b = rail(cells[left], supply), rail(cells[right], supply)
            y0, y1 = max(a[1], b[1]), min(a[3], b[3])
            if y1 - y0 > 0.5:
                core.rect(METAL1, origins[left] + a[2], y0, origins[right] + b[0], y1)
    return core.cell


def draw_png(cell, path):
    """Picture of a cell from its polygons, for the datasheet."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    layers = [(NWELL, "#f2e6a0"), (ACTIV, "#3c9a3c"), (GATPOLY, "#c83232"), (POLYRES, "#c8327d"),
              (METAL1, "#3250c8"), (METAL2, "#8c50c8"), (METAL3, "#e68c1e"), (METAL4, "#1eaaaa"),
              (METAL5, "#7d7d7d"), (TOPMETAL1, "#a0703c")]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(12, 12 * (y1 - y0) / (x1 - x0) + 0.6))
    for layer, colour in layers:
        polygons = [polygon.points for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
        axes.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor="none", alpha=0.45))
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=150)
    plt.close(figure)


# ------------------------------------------------------------------------------
# vref
# ------------------------------------------------------------------------------

@drawer("vref")
def draw_vref(library, kit):
    d = Drawing(library, kit, "vref")
    edge = TRACK / 2

    # R_T row
    # Segment 1 (VREF) is at the right end and segment 36 (ctat) at the left.
    rt_x, rt_y = 1.2, 2.4
    count = 38
    segments = d.rhigh_row(rt_x, rt_y, count, 1, dummies=(0, count - 1))
    d.series(segments, 1, count - 2, 0)
    width = rt_x + (count - 1) * RHIGH_PITCH + RHIGH_BODY + 1.2

    # VSS rail and dummy segments
    rail_y = RAIL / 2
    d.substrate_tap(0.3, 0.25, width - 0.3, 0.95)
    d.rect(METAL1, 0, 0, width, RAIL)
    for position in (0, count - 1):
        lower, upper = segments[position]
        d.rect(METAL1, lower[0], rail_y, lower[2], lower[3])
        x, y = d.strip_via(upper)
        d.wire(METAL2, [(x, y), (x, rail_y)])
        d.via(x, rail_y, METAL1, METAL2)
    vss_x, vss_head_y = centre(segments[-1][1])

    # Channel between R_T and the copy row
    ctat_y, pdi_y, pc_y = 25.6, 26.3, 27.0

    # Copy row
    # Xcopy1 and Xcopy2 run from VIN to cmid, Xcopy4 and Xcopy3 back to VIN, in one
    # diffusion between two dummies, so only cmid's strip leaves the row.
    row_y = 29.0
    devices, strips = d.abutted("pmosHV", 1.5, row_y, [dict(w="2u", l="10u", ng="1")] * 6)
    for device in devices[1:5]:
        pg_bar = d.gate_strap(device, "bottom")
    d.rect(METAL1, 0, pg_bar[1], pg_bar[2], pg_bar[3])
    pg_y = centre_y(pg_bar)
    d.via(0.4, pg_y, METAL1, METAL2)
    d.wire(METAL2, [(edge, pg_y), (0.4, pg_y)])

    row_top = devices[0].active[3]
    vin_y0 = row_top + 0.44
    for device, pair in ((devices[0], strips[0:2]), (devices[5], strips[5:7])):
        d.gate_strap(device, "top")
        d.rect(METAL1, pair[0][0], row_top, pair[1][2], vin_y0)

    cascode = d.place("pmosHV", 65.0, row_y, w="2u", l="2u", ng="1")
    pc_bar = d.gate_strap(cascode, "bottom")
    source, drain = cascode.strips
    x0, y = d.strip_via(strips[3])
    x1, _ = d.strip_via(source)
    d.wire(METAL2, [(x0, y), (x1, y)])
    x, y = centre(pc_bar)
    d.via(x, y, METAL1, METAL2)
    d.wire(METAL2, [(x, y), (x, pc_y), (edge, pc_y)])
    cascode_drain = drain

    # VIN rail, n-well tie and well
    vin_y1 = vin_y0 + 1.8
    well_x1 = cascode.active[2] + 1.0
    d.rect(METAL1, 0, vin_y0, width, vin_y1)
    d.well_tap(1.3, vin_y0 + 0.45, well_x1 - 0.62, vin_y1 - 0.45)
    d.thick_well(0.6, row_y - 1.0, well_x1, vin_y1 - 0.45 + NWELL_OVER_TIE + 0.03)

    # Power-down switch and its substrate tie
    switch = d.place("nmosHV", 74.0, 28.5, w="1u", l="0.5u", ng="1")
    source, switch_drain = switch.strips
    d.substrate_tap(72.4, switch.active[1], 72.9, switch.active[3])
    d.rect(METAL1, 72.4, switch.active[1], source[2], switch.active[3])
    x, y = centre(d.gate_strap(switch, "bottom"))
    d.via(x, y, METAL1, METAL2)
    d.wire(METAL2, [(x, y), (x, pdi_y), (edge, pdi_y)])
    vss_y = 30.9
    x, y = d.strip_via(source, source[3] - 0.2)
    d.wire(METAL2, [(x, y), (x, vss_y), (vss_x, vss_y), (vss_x, vss_head_y)])

    # CTAT diode in its own well on ctat
    diode = d.place("pmos", 120.0, 26.5, w="4.1u", l="1u", ng="1")
    source, drain = diode.strips
    bar = d.gate_strap(diode, "bottom")
    d.rect(METAL1, bar[2] - 0.14, bar[1], drain[2], diode.active[1] + 0.3)
    tie = (diode.active[0] - 0.9, diode.active[1], diode.active[0] - 0.4, diode.active[3])
    d.well_tap(*tie)
    d.rect(METAL1, tie[0], tie[1], source[2], tie[3])
    d.rect(NWELL, tie[0] - 0.3, diode.active[1] - 0.4, diode.active[2] + 0.4, diode.active[3] + 0.4)
    x, y = d.strip_via(drain, drain[3] - 0.2)
    d.wire(METAL2, [(x, y), (x, vss_y)])
    x, y = d.strip_via(tie, tie[1] + 0.5)
    head_x, head_y = d.strip_via(segments[1][1])
    d.wire(METAL2, [(x, y), (x, ctat_y), (head_x, ctat_y), (head_x, head_y)])

    # VREF
    vref_y = 30.2
    x0, y0 = d.strip_via(cascode_drain, top=METAL3)
    x1, y1 = d.strip_via(switch_drain, top=METAL3)
    x2, y2 = d.strip_via(segments[-2][1], top=METAL3)
    d.wire(METAL3, [(x0, y0), (x0, vref_y), (width - edge, vref_y)])
    d.wire(METAL3, [(x1, y1), (x1, vref_y)])
    d.wire(METAL3, [(x2, y2), (x2, vref_y)])

    # Filter capacitor over the R_T row
    # The plate is stretched to fit under the copy row; its top plate reaches the
    # VREF riser above the bottom plate, below the PG and PC shield of the core.
    filter_x, filter_y = 40.0, 2.0
    filter_cap = d.place("cmim", filter_x, filter_y, w="88u", l="22.5u")
    plate = bbox_of(boxes(filter_cap.reference, TOPMETAL1))
    bottom = bbox_of(boxes(filter_cap.reference, METAL5))
    tap_y = 27.0
    d.rect(TOPMETAL1, x2 - TOPMETAL1_WIDTH / 2, plate[3] - 1.0, x2 + TOPMETAL1_WIDTH / 2, tap_y)
    d.stack(x2, tap_y, METAL3, TOPMETAL1)
    for x in (bottom[0] + 5.0, centre_x(bottom), bottom[2] - 5.0):
        d.rect(METAL5, x - 1.0, rail_y - 0.3, x + 1.0, bottom[1] + 0.5)
        d.stack(x, rail_y, METAL1, METAL5)

    # Ports
    d.rect(METAL2, 0, ctat_y - TRACK / 2, 1.0, ctat_y + TRACK / 2)
    d.label(METAL1, "VIN",  0.5, (vin_y0 + vin_y1) / 2)
    d.label(METAL1, "VSS",  0.5, rail_y)
    d.label(METAL2, "PG",   0.1, pg_y)
    d.label(METAL2, "PC",   0.1, pc_y)
    d.label(METAL2, "PDI",  0.1, pdi_y)
    d.label(METAL2, "PDB",  0.1, ctat_y)
    d.label(METAL3, "VREF", width - 0.1, vref_y)
    return d.cell


# ------------------------------------------------------------------------------
# erramp
# ------------------------------------------------------------------------------

def load_stack(d, x, y, w, pitch, flip=False):
    """Two series pairs of lv NMOS, in1 out1 out2 in2 from the top between dummies.

    All four gates share one line and in1 is the diode. The drains of in1 and out1
    and a VSS bus are on the outer side (left, or right when flipped), the two
    middle nodes on the inner side. Returns in1's and out1's drain strips.
    """
    devices = [d.place("nmos", x, y + k * pitch, w=w, l="10u", ng="1") for k in range(6)]
    outer = [device.strips[1 if flip else 0] for device in devices]
    inner = [device.strips[0 if flip else 1] for device in devices]
    sign = 1 if flip else -1

    # gates
    for k in (0, 5):
        d.tie_dummy(devices[k])
    bars = {k: d.gate_strap(devices[k], "top") for k in range(1, 5)}
    top = devices[4].active[3] - 0.1
    if flip:
        d.rect(METAL1, bars[4][2] - 0.3, top, outer[4][2], bars[4][3])
    else:
        d.rect(METAL1, outer[4][0], top, bars[4][0] + 0.3, bars[4][3])
    line_x = centre_x(bars[1])
    for k in range(1, 5):
        d.via(line_x, centre_y(bars[k]), METAL1, METAL2)
    d.wire(METAL2, [(line_x, centre_y(bars[1])), (line_x, centre_y(bars[4]))])

    # middle nodes
    x2, y2 = d.strip_via(inner[2])
    x3, y3 = d.strip_via(inner[3])
    d.wire(METAL2, [(x2, y2), (x3, y3)])
    x1, y1 = d.strip_via(inner[1])
    x4, y4 = d.strip_via(inner[4])
    jog = x1 - sign * 1.0
    d.wire(METAL2, [(x1, y1), (jog, y1), (jog, y4), (x4, y4)])

    # VSS bus
    bus_x = centre_x(outer[0]) + sign * 1.6
    for k in (0, 1, 2, 5):
        xs, ys = d.strip_via(outer[k])
        d.wire(METAL2, [(xs, ys), (bus_x, ys)])
    d.wire(METAL2, [(bus_x, RAIL / 2), (bus_x, centre_y(outer[5]))])
    d.via(bus_x, RAIL / 2, METAL1, METAL2)
    return outer[4], outer[3]


def to_track(d, x, y, track_y):
    """Metal3 from (x, y) to a Metal2 track at track_y."""
    d.wire(METAL3, [(x, y), (x, track_y)])
    d.via(x, track_y, METAL2, METAL3)


@drawer("erramp")
def draw_erramp(library, kit):
    d = Drawing(library, kit, "erramp")
    edge = TRACK / 2
    width = 30.2

    # Channel tracks between the NMOS and PMOS halves
    drive_y, mirror_y, pdi_y = 14.0, 14.7, 15.4

    # VSS rail
    rail_y = RAIL / 2
    d.substrate_tap(0.3, 0.25, width - 0.3, 0.95)
    d.rect(METAL1, 0, 0, width, RAIL)

    # Mirror load
    mirror_drain, output_drain = load_stack(d, 2.5, 2.2, "1u", 1.9)
    x, y = d.strip_via(mirror_drain, top=METAL3)
    to_track(d, x, y, mirror_y)
    mirror_x = x
    x, y = d.strip_via(output_drain)
    drive_x = x - 0.75
    d.wire(METAL2, [(x, y), (drive_x, y)])
    d.stack(drive_x, y, METAL2, METAL3)
    to_track(d, drive_x, y, drive_y)

    # Output diode and driver
    diode_drain, driver_drain = load_stack(d, 15.8, 2.2, "0.3u", 1.2, flip=True)
    x, y = d.strip_via(diode_drain, top=METAL3)
    to_track(d, x, y, drive_y)
    driver_top = d.strip_via(driver_drain)

    # Driver cascodes and power-down switch
    # Both stand on a substrate tie of their own, which a Metal3 drop joins to VSS.
    driver_x, driver_y = 17.5, 17.6
    tie = (driver_x, driver_y - 1.4, driver_x + 6.3, driver_y - 0.9)
    d.substrate_tap(*tie)
    x, y = 20.0, centre_y(tie)
    d.stack(x, y, METAL1, METAL3)
    d.wire(METAL3, [(x, y), (x, rail_y)])
    d.stack(x, rail_y, METAL1, METAL3)
    d.rect(THICKOX, driver_x - 0.55, driver_y - 0.55, driver_x + 6.8, driver_y + 10.55)

    cascodes, strips = d.abutted("nmosHV", driver_x, driver_y, [dict(w="10u", l="1u", ng="1")] * 2)
    bars = d.gate_line(cascodes)
    x, y = centre_x(strips[1]), 20.0
    d.stack(x, y, METAL1, METAL3)
    jog = driver_top[0] + 0.7
    d.wire(METAL2, [driver_top, (jog, driver_top[1])])
    d.stack(jog, driver_top[1], METAL2, METAL3)
    d.wire(METAL3, [(jog, driver_top[1]), (jog, y), (x, y)])
    gate_x, gate_y = width - 1.0, driver_y + 8.0
    for strip in (strips[0], strips[2]):
        d.strip_via(strip, gate_y)
    d.wire(METAL2, [(centre_x(strips[0]), gate_y), (width - edge, gate_y)])
    ncas_x, ncas_y = centre(bars[1])
    d.via(ncas_x, ncas_y, METAL1, METAL2)
    d.wire(METAL2, [(ncas_x, ncas_y), (width - edge, ncas_y)])

    switch = d.place("nmosHV", driver_x + 4.56, driver_y, w="0.3u", l="1u", ng="1")
    source, drain = switch.strips
    d.rect(METAL1, source[0], tie[1], source[2], source[3])
    x, y = d.strip_via(drain, top=METAL3)
    to_track(d, x, y, drive_y)
    x, y = centre(d.gate_strap(switch, "top"))
    d.stack(x, y, METAL1, METAL3)
    to_track(d, x, y, pdi_y)
    d.wire(METAL2, [(edge, pdi_y), (x, pdi_y)])

    # Input pair in the TAIL well
    # ABBA with the tail on the two shared strips (pair_ref, TAIL, pair_fb, TAIL,
    # pair_ref) and a dummy on TAIL at each end.
    chain_x, cascode_y, pair_y = 3.6, 17.0, 22.4
    pair, strips = d.abutted("pmosHV", chain_x, pair_y, [dict(w="9u", l="1u", ng="1")] * 4)
    dummies = [d.place("pmosHV", x, pair_y, w="9u", l="1u", ng="1") for x in (chain_x - 2.18, chain_x + 6.32)]
    for dummy in dummies:
        d.tie_dummy(dummy)
    d.implant_fill(pair + dummies)
    vref_bar = d.gate_line([pair[0], pair[3]])
    fb_bar = d.gate_line([pair[1], pair[2]], "bottom")

    tail_y = pair_y + 7.5
    left_tie = dummies[0].strips[1]
    right_tie = dummies[1].strips[0]
    for strip in (left_tie, strips[1], strips[3], right_tie):
        d.strip_via(strip, tail_y)
    d.wire(METAL2, [(edge, tail_y), (centre_x(right_tie), tail_y)])
    ref_y = pair_y + 1.5
    ref_x, _ = d.strip_via(strips[0], ref_y, top=METAL3)
    x, _ = d.strip_via(strips[4], ref_y)
    d.wire(METAL2, [(ref_x, ref_y), (x, ref_y)])
    fb_x, fb_y = d.strip_via(strips[2], pair_y + 3.0, top=METAL3)

    # Pair cascodes, gates on VSS
    cas_ref = d.place("pmosHV", chain_x, cascode_y, w="4u", l="1u", ng="1")
    cas_fb = d.place("pmosHV", chain_x + 2.76, cascode_y, w="4u", l="1u", ng="1")
    bars = d.gate_line([cas_ref, cas_fb], "bottom")
    x, y = (bars[0][2] + bars[1][0]) / 2, centre_y(bars[0])
    d.stack(x, y, METAL1, METAL3)
    d.wire(METAL3, [(x, y), (x, rail_y)])
    d.stack(x, rail_y, METAL1, METAL3)
    for device, top_x, top_y, net_y in ((cas_ref, ref_x, ref_y, mirror_y), (cas_fb, fb_x, fb_y, drive_y)):
        source, drain = device.strips
        x, y = d.strip_via(source, top=METAL3)
        d.wire(METAL3, [(top_x, top_y), (x, y)])
        x, y = d.strip_via(drain, top=METAL3)
        to_track(d, x, y, net_y)
        if device is cas_ref:
            d.wire(METAL2, [(mirror_x, mirror_y), (x, mirror_y)])

    # TAIL tie and well
    tie_y0 = vref_bar[0][3] + 0.75
    tie = (chain_x - 2.18, tie_y0, chain_x + 8.0, tie_y0 + 0.6)
    d.well_tap(*tie)
    x, _ = centre(right_tie)
    d.via(x, centre_y(tie), METAL1, METAL2)
    d.wire(METAL2, [(x, centre_y(tie)), (x, tail_y)])
    d.thick_well(tie[0] - 0.92, cascode_y - 1.0, tie[2] + 0.92, tie[3] + 0.65)

    # VREF and FB
    x, vref_y = centre(vref_bar[0])
    d.via(x, vref_y, METAL1, METAL2)
    d.wire(METAL2, [(edge, vref_y), (x, vref_y)])
    x, fb_y = centre(fb_bar[0])
    d.via(x, fb_y, METAL1, METAL2)
    d.wire(METAL2, [(edge, fb_y), (x, fb_y)])

    # Pedestal and bleed copies in the VIN well
    # From the bottom, the rows hold ped_src3 and 4, bleed_src3 and 4, bleed_src2
    # and 1, and ped_src2 and 1, left to right, so that both chains share one
    # centroid. Each row is one diffusion between two tied-off dummies, with ped2 or
    # bleed2 on its left strip. The VIN well keeps 1.8 um (NW.b1) from the TAIL well.
    unit = dict(w="2u", l="10u")
    rows_y = [36.5 + offset for offset in (0.0, 2.62, 5.52, 8.14)]
    units, rows, dummies = [], [], []
    for y in rows_y:
        devices, strips = d.abutted("pmosHV", chain_x, y, [unit] * 2)
        d.widen(strips[1])
        ends = [d.place("pmosHV", x, y, w="2u", l="1u", ng="1")
                for x in (chain_x - 2.18, devices[-1].active[2] + 0.5)]
        for dummy in ends:
            d.tie_dummy(dummy)
        units += devices
        rows.append(strips)
        dummies.append(ends)
    d.implant_fill(units + [dummy for ends in dummies for dummy in ends])
    vin_y0 = units[-1].active[3] + 0.2
    vin_y1 = vin_y0 + 1.8

    # PG straps
    # Rows 0 and 1, and rows 2 and 3, sit 0.62 um apart, so that each pair shares one strap.
    straps = []
    for row in (0, 2):
        straps.append(d.gate_line(units[2 * row:2 * row + 2], "top")[0])
        d.gate_line(units[2 * row + 2:2 * row + 4], "bottom")

    # Cascodes and PC
    cascodes = [d.place("pmosHV", 25.88, y, w="0.5u", l="2u", ng="1") for y in (31.2, 32.8)]
    ped_cas, bleed_cas = cascodes
    d.implant_fill(cascodes)
    bars = [d.gate_strap(cascode, "bottom") for cascode in cascodes]
    x, y = centre(bars[0])
    pc_y = centre_y(bars[1])
    d.via(x, y, METAL1, METAL2)
    d.via(x, pc_y, METAL1, METAL2)
    d.wire(METAL2, [(x, y), (x, pc_y)])
    d.stack(x, pc_y, METAL2, METAL4)
    d.wire(METAL4, [(edge, pc_y), (x, pc_y)])

    # PG to its pin
    # The pin stays 1.6 um below PC's, which leaves room between them for the
    # core's shield ties over vref.
    pg_y = pc_y - 1.6
    pg_x = units[0].active[2] - 1.0
    y0, y1 = (centre_y(strap) for strap in straps)
    d.via(pg_x, y0, METAL1, METAL3)
    d.via(pg_x, y1, METAL1, METAL2)
    d.wire(METAL2, [(pg_x, y0), (pg_x, y1)])
    d.wire(METAL3, [(pg_x, y0), (pg_x, pg_y)])
    d.via(pg_x, pg_y, METAL3, METAL4)
    d.wire(METAL4, [(edge, pg_y), (pg_x, pg_y)])

    # ped2 and bleed2
    x, y0 = d.strip_via(rows[0][0])
    _, y1 = d.strip_via(rows[3][0])
    d.wire(METAL2, [(x, y0), (x, y1)])
    d.rect(METAL1, rows[1][0][0], rows[1][0][1], rows[1][0][2], rows[2][0][3])

    # ped_mid and bleed_mid down to the cascodes
    strip, source = rows[0][2], ped_cas.strips[0]
    x, y = centre_x(strip), centre_y(source)
    d.wire(METAL1, [(x, centre_y(strip)), (x, y), (centre_x(source), y)])
    x, y = d.strip_via(rows[1][2])
    jog = x + 0.4
    source_x, source_y = d.strip_via(bleed_cas.strips[0])
    d.wire(METAL2, [(x, y), (jog, y), (jog, source_y), (source_x, source_y)])

    # drive and GATE
    x, y = d.strip_via(ped_cas.strips[1], top=METAL3)
    to_track(d, x, y, drive_y)
    d.wire(METAL2, [(drive_x, drive_y), (x, drive_y)])
    x, y = d.strip_via(bleed_cas.strips[1])
    d.wire(METAL2, [(x, y), (gate_x, y)])
    d.stack(gate_x, y, METAL2, METAL3)
    to_track(d, gate_x, y, gate_y)

    # VIN through the dummy columns
    for row in (2, 3):
        strip, dummy = rows[row][2], dummies[row][1]
        d.rect(METAL1, strip[0], strip[1], dummy.strips[0][2], strip[3])
    for outer in (dummies[0][0].strips[0], dummies[0][1].strips[1]):
        d.rect(METAL1, outer[0], outer[1], outer[2], vin_y0)

    # VIN rail, tie and well
    d.rect(METAL1, 0, vin_y0, width, vin_y1)
    tie = (dummies[0][0].active[0], vin_y0 + 0.45, dummies[0][1].active[2], vin_y1 - 0.45)
    d.well_tap(*tie)
    # The cascodes' arm of the well shares its right edge with the rest, or the kit
    # derives a buried layer from the well with a notch under 1.5 um (NBL.b).
    well_x1 = ped_cas.active[2] + 0.7
    d.thick_well(tie[0] - 0.7, rows_y[0] - 0.7, well_x1, tie[3] + 0.65)
    d.thick_well(ped_cas.active[0] - 0.7, ped_cas.active[1] - 1.0, well_x1, rows_y[0])

    # Ports
    pdb_y = 16.1
    d.rect(METAL2, 0, pdb_y - TRACK / 2, 1.0, pdb_y + TRACK / 2)
    d.label(METAL1, "VIN",  0.5, (vin_y0 + vin_y1) / 2)
    d.label(METAL1, "VSS",  0.5, rail_y)
    d.label(METAL4, "PG",   0.1, pg_y)
    d.label(METAL4, "PC",   0.1, pc_y)
    d.label(METAL2, "PDI",  0.1, pdi_y)
    d.label(METAL2, "PDB",  0.1, pdb_y)
    d.label(METAL2, "VREF", 0.1, vref_y)
    d.label(METAL2, "FB",   0.1, fb_y)
    d.label(METAL2, "TAIL", 0.1, tail_y)
    d.label(METAL2, "GATE", width - 0.1, gate_y)
    d.label(METAL2, "NCAS", width - 0.1, ncas_y)
    return d.cell


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the keireg core cells.")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    parser.add_argument("--png", help="picture of the core, when it is drawn")
    parser.add_argument("cells", nargs="*", default=list(DRAWERS))
    args = parser.parse_args()
    unknown = [name for name in args.cells if name not in DRAWERS]
    if unknown:
        sys.exit(f"core.py: no drawing for {', '.join(unknown)}")
    library = gdstk.Library()
    kit = Kit(library)
    out = Path(args.out)
    cells = {}
    for name in args.cells:
        cells[name] = DRAWERS[name](library, kit)
        write(library, cells[name], out / f"{name}.gds")
        print(f"wrote {out / name}.gds")

    if all(name in cells for name in CORE_CELLS):
        core = draw_core(library, kit, cells)
        write(library, core, out / "core.gds")
        print(f"wrote {out / 'core'}.gds")
        if args.png:
            draw_png(core, args.png)
            print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
