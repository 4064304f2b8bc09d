import pya

from jutrack import template as tp
from jutrack.pcells.chain import chain
from jutrack.pcells.devices import join_gates, place

FORWARD_L = 0.13


def latch_chains(wn, wp, fingers, keeper_wn, keeper_wp, keeper_l, x=0.0, fingers_p=None):
    """Forward inverter and keeper; the keeper drain is the last column.

    The keeper has its own strip, because its gate would sit Cnt.f from the wider
    forward Activ, under Gat.d. A keeper width of 0 leaves that device out.
    """
    fingers_p = fingers_p or fingers
    nmos = [(wn, FORWARD_L, fingers)]
    pmos = [(wp, FORWARD_L, fingers_p)]
    if keeper_wn:
        nmos.append((keeper_wn, keeper_l, 1, True))
    if keeper_wp:
        pmos.append((keeper_wp, keeper_l, 1, True))
    return chain("nmos", x, tp.NMOS_BOTTOM, nmos), chain("pmos", x, tp.PMOS_TOP, pmos)


class Latch(pya.PCellDeclarationHelper):
    """One side of the validation latch: forward inverter on the dynamic node and its keeper."""

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "Forward nmos width, all fingers (um)", default=1.50)
        self.param("wp", self.TypeDouble, "Forward pmos width, all fingers (um)", default=2.25)
        self.param("fingers", self.TypeInt, "Forward nmos fingers", default=3)
        self.param("fingers_p", self.TypeInt, "Forward pmos fingers, 0 for as many as the nmos", default=0)
        self.param("keeper_wn", self.TypeDouble, "Keeper nmos width (um), 0 for none", default=0.30)
        self.param("keeper_wp", self.TypeDouble, "Keeper pmos width (um), 0 for none", default=0.30)
        self.param("keeper_l", self.TypeDouble, "Keeper length (um)", default=1.00)

    def display_text_impl(self):
        return f"latch(keeper_l={self.keeper_l})"

    def produce_impl(self):
        nmos, pmos = latch_chains(self.wn, self.wp, self.fingers, self.keeper_wn, self.keeper_wp,
                                  self.keeper_l, fingers_p=self.fingers_p)
        place(self.cell, nmos)
        place(self.cell, pmos)
        join_gates(self.cell, nmos, pmos)
