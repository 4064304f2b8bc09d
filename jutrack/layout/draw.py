import math

import pya

from jutrack import template as tp
from jutrack.pcells import load
from jutrack.pcells.devices import KIT
from jutrack.pcells.shapes import box, text

R = tp.RULES
CONT = R["Cnt.a"]
VIA = R["V1.a"]
POLY_PAD = CONT + 2 * R["Cnt.d"]
BUS = VIA + 2 * R["V1.c"]                   # Metal1 line that can take a via
M1_ENDCAP = R["V1.c1"]
M2_ENDCAP = R["M2.c1"]
M2_WIDTH = R["M2.a"]

# kit nmos and pmos PCells: a contact column Cnt.c inside the Activ edge
# and Cnt.f from the gate
CONT_INSET = R["Cnt.c"]
SOURCE_DRAIN = CONT_INSET + CONT + R["Cnt.f"]


def new_cell(layout, name, sites):
    """Top cell with the guard strips, the rail pins and their labels."""
    top = layout.create_cell(name)
    guard = layout.create_cell("guard", load(), {"sites": sites})
    top.insert(pya.CellInstArray(guard.cell_index(), pya.Trans()))
    width = tp.cell_width(sites)
    text(top, "Metal1.text", "VSS", width / 2, tp.VSS_Y)
    text(top, "Metal1.text", "VDD", width / 2, tp.VDD_Y)
    for y in (tp.VSS_Y, tp.VDD_Y):
        box(top, "Metal1.pin", 0, y - tp.RAIL_WIDTH / 2, width, y + tp.RAIL_WIDTH / 2)
    return top


def on_track(x):
    """Nearest Metal2 track at or right of x."""
    k = math.ceil(round((x - tp.M2_TRACK_OFFSET) / tp.M2_TRACK_PITCH, 6))
    return tp.m2_track(k)


def columns(x, length):
    """Contact columns (left, right) of a one-finger kit device at Activ x."""
    left = (x + CONT_INSET, x + CONT_INSET + CONT)
    right_edge = x + 2 * SOURCE_DRAIN + length
    right = (right_edge - CONT_INSET - CONT, right_edge - CONT_INSET)
    return left, right


class Draw:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def instance(self, pcell, params, x, mirror=False):
        variant = self.layout.create_cell(pcell, load(), params)
        trans = pya.Trans(pya.Trans.M90 if mirror else pya.Trans.R0, tp.dbu(x), 0)
        self.cell.insert(pya.CellInstArray(variant.cell_index(), trans))

    def device(self, kind, x, y, w, l, fingers=1):
        """Kit MOSFET with the lower left corner of its Activ at (x, y)."""
        params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(fingers)}
        variant = self.layout.create_cell(kind, KIT, params)
        if variant is None:
            raise RuntimeError(f"{KIT} has no PCell {kind}; is KLAYOUT_PATH set?")
        self.cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(tp.dbu(x), tp.dbu(y))))
        return variant

    def rect(self, layer, x1, y1, x2, y2):
        box(self.cell, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def square(self, layer, x, y, size):
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def via(self, x, y, m1="y", m2="y"):
        """Via1 with its Metal1 and Metal2 enclosures; the endcaps lie along m1 and m2."""
        half = VIA / 2
        self.rect("Via1", x - half, y - half, x + half, y + half)
        for layer, sense, side in (("Metal1", m1, R["V1.c"]), ("Metal2", m2, R["M2.c"])):
            along = half + (M1_ENDCAP if layer == "Metal1" else M2_ENDCAP)
            across = half + side
            if layer == "Metal2":
                across = max(across, M2_WIDTH / 2)
            if sense == "y":
                self.rect(layer, x - across, y - along, x + across, y + along)
            else:
                self.rect(layer, x - along, y - across, x + along, y + across)

    def bus(self, y, x1, x2, width=BUS):
        """Metal1 level from x1 to x2, the ends covering a via or contact with endcap."""
        reach = VIA / 2 + M1_ENDCAP
        self.rect("Metal1", min(x1, x2) - reach, y - width / 2, max(x1, x2) + reach, y + width / 2)

    def m2_line(self, x, y1, y2):
        """Vertical Metal2 between two via or bus centres; the vias bring the endcaps."""
        self.rect("Metal2", x - M2_WIDTH / 2, y1, x + M2_WIDTH / 2, y2)

    def m2_bus(self, y, x1, x2):
        """Horizontal Metal2 that covers a full line width at both ends."""
        half = M2_WIDTH / 2
        self.rect("Metal2", min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)

    def island(self, x, y1, y2):
        """Metal1 on a contact column that nothing else joins, grown to M1.d."""
        grid = 0.005
        height = max(y2 - y1, math.ceil(R["M1.d"] / CONT / grid) * grid + grid)
        self.stub(x, y1, y1 + height)

    def gate_pad(self, x, length, y, from_y):
        """Poly from from_y to a contact at level y on a gate of this length."""
        width = max(POLY_PAD, length)
        self.rect("GatPoly", x - length / 2, from_y, x + length / 2, y)
        self.rect("GatPoly", x - width / 2, y - POLY_PAD / 2, x + width / 2, y + POLY_PAD / 2)
        self.rect("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)

    def poly_contact(self, x, y):
        """Cont on a free GatPoly pad with a Metal1 cover, endcaps along x."""
        self.square("GatPoly", x, y, POLY_PAD)
        self.square("Cont", x, y, CONT)
        half = CONT / 2
        self.rect("Metal1", x - half - R["M1.c1"], y - half, x + half + R["M1.c1"], y + half)

    def stub(self, x, y1, y2, width=CONT):
        self.rect("Metal1", x - width / 2, y1, x + width / 2, y2)

    def pin(self, net, x, y1, y2):
        self.rect("Metal2.pin", x - M2_WIDTH / 2, y1, x + M2_WIDTH / 2, y2)
        text(self.cell, "Metal2.text", net, x, (y1 + y2) / 2)

    def track_pin(self, net, track, y):
        """Metal1 landing, Via1 and a Metal2 pin on a track; returns the track's x."""
        x = tp.m2_track(track)
        self.square("Metal1", x, y, tp.M1_PAD)
        self.square("Via1", x, y, tp.VIA1)
        half_w = tp.M2_PIN_WIDTH / 2
        half_l = tp.M2_PIN_LENGTH / 2
        for layer in ("Metal2", "Metal2.pin"):
            self.rect(layer, x - half_w, y - half_l, x + half_w, y + half_l)
        text(self.cell, "Metal2.text", net, x, y)
        return x
