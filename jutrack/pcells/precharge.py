import pya

from jutrack import template as tp
from jutrack.pcells.chain import chain
from jutrack.pcells.devices import place


def precharge_chain(w, l, x=0.0):
    """Two equal PMOS sharing the VDD column: n1, VDD, n2."""
    return chain("pmos", x, tp.PMOS_TOP, [(2 * w, l, 2)])


class Precharge(pya.PCellDeclarationHelper):
    """Precharge pair on n1 and n2, both gated by V."""

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "Width of each device (um)", default=0.55)
        self.param("l", self.TypeDouble, "Length (um)", default=0.13)

    def display_text_impl(self):
        return f"precharge(w={self.w})"

    def produce_impl(self):
        place(self.cell, precharge_chain(self.w, self.l))
