import pya

from jutrack import template as tp
from jutrack.pcells.chain import chain
from jutrack.pcells.devices import place


def precharge_chain(w, l, fingers=1, x=0.0):
    """Two equal PMOS in one strip: n1 VDD n2 for one finger each, VDD n1 VDD n2 VDD for two."""
    if fingers not in (1, 2):
        raise ValueError("the precharge pair has one or two fingers a device")
    return chain("pmos", x, tp.PMOS_TOP, [(2 * w, l, 2 * fingers)])


class Precharge(pya.PCellDeclarationHelper):
    """Precharge pair on n1 and n2, both gated by V."""

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "Width of each device (um)", default=0.55)
        self.param("l", self.TypeDouble, "Length (um)", default=0.13)
        self.param("fingers", self.TypeInt, "Fingers of each device", default=1)

    def display_text_impl(self):
        return f"precharge(w={self.w})"

    def produce_impl(self):
        place(self.cell, precharge_chain(self.w, self.l, self.fingers))
