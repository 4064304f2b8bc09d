import pya

from jutrack import template as tp
from jutrack.pcells.chain import chain
from jutrack.pcells.devices import place


def stack_chain(w, l, n1_pairs, n2_pairs, footer_w, footer_l, footer_fingers=2, x=0.0):
    """Pull-down network: n1 pairs, footer, n2 pairs in one strip sharing contacts. A pair is
    two devices in a row, in series (BSTTL) or in parallel about a shared middle column (the
    n2 side of STTL), which the wiring decides.

    An even footer finger count starts and ends on n0, so both halves share it.
    """
    if footer_fingers % 2:
        raise ValueError("the footer needs an even finger count to end on n0 at both sides")
    pair = [(w, l, 1), (w, l, 1)]
    specs = pair * n1_pairs + [(footer_w, footer_l, footer_fingers)] + pair * n2_pairs
    return chain("nmos", x, tp.NMOS_BOTTOM, specs)


class Stack(pya.PCellDeclarationHelper):
    """NMOS pull-down strip: pairs of equal devices on both sides of the footer."""

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "Pair device width (um)", default=0.50)
        self.param("l", self.TypeDouble, "Pair device length (um)", default=0.13)
        self.param("n1_pairs", self.TypeInt, "Pairs on n1, dummies included", default=3)
        self.param("n2_pairs", self.TypeInt, "Pairs on n2, dummies included", default=3)
        self.param("footer_w", self.TypeDouble, "Footer width, both fingers (um)", default=1.00)
        self.param("footer_l", self.TypeDouble, "Footer length (um)", default=0.13)
        self.param("footer_fingers", self.TypeInt, "Footer fingers, even", default=2)

    def display_text_impl(self):
        return f"stack({self.n1_pairs}+{self.n2_pairs} pairs, w={self.w})"

    def produce_impl(self):
        place(self.cell, stack_chain(self.w, self.l, self.n1_pairs, self.n2_pairs,
                                     self.footer_w, self.footer_l, self.footer_fingers))
