import pya

from jutrack import template as tp
from jutrack.pcells.chain import chain
from jutrack.pcells.devices import place


def network_chains(w, l, footer_w, footer_fingers=2, x=0.0):
    """SABL pull-down and cross-coupled nmos in three strips, mirror images in their
    columns about the footer:

    n1 | d1 | x1 (MCN1, MAF), x1 | n0 | VSS | n0 | d1 (MBT, the footer, MBF) and
    x1 | d2 | n2 (MAT, MCN2). The outer strips stand apart so that n1 and n2 lie at
    the same distance from the footer's VSS column.
    """
    if footer_fingers != 2:
        raise ValueError("the SABL footer has two fingers, n0 | VSS | n0")
    pair = [(w, l, 1), (w, l, 1)]
    left = chain("nmos", x, tp.NMOS_BOTTOM, pair)
    centre = chain("nmos", left.right + tp.RULES["Act.b"], tp.NMOS_BOTTOM,
                   [(w, l, 1), (footer_w, l, footer_fingers), (w, l, 1)])
    right = chain("nmos", centre.right + tp.RULES["Act.b"], tp.NMOS_BOTTOM, pair)
    return left, centre, right


class Network(pya.PCellDeclarationHelper):
    """SABL AND2 nmos: the cross-coupled pair, the fully connected network and the footer."""

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "Network and cross-coupled width (um)", default=1.00)
        self.param("l", self.TypeDouble, "Length (um)", default=0.13)
        self.param("footer_w", self.TypeDouble, "Footer width, both fingers (um)", default=2.00)
        self.param("footer_fingers", self.TypeInt, "Footer fingers", default=2)

    def display_text_impl(self):
        return f"network(w={self.w}, footer_w={self.footer_w})"

    def produce_impl(self):
        for strip in network_chains(self.w, self.l, self.footer_w, self.footer_fingers):
            place(self.cell, strip)
