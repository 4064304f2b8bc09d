import pya

from jutrack import template as tp
from jutrack.pcells.chain import chain
from jutrack.pcells.devices import join_gates, place

FORWARD_L = 0.13


def latch_chains(wn, wp, fingers, keeper_wn, keeper_wp, keeper_l, x=0.0):
    """Forward inverter and keeper; the keeper drain is the last column.

    The keeper has its own strip, because its gate would sit Cnt.f from the wider
    forward Activ, under Gat.d.
    """
    nmos = chain("nmos", x, tp.NMOS_BOTTOM, [(wn, FORWARD_L, fingers), (keeper_wn, keeper_l, 1, True)])
    pmos = chain("pmos", x, tp.PMOS_TOP, [(wp, FORWARD_L, fingers), (keeper_wp, keeper_l, 1, True)])
    return nmos, pmos


class Latch(pya.PCellDeclarationHelper):
    """One side of the validation latch: forward inverter on the dynamic node and its keeper."""

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "Forward nmos width, all fingers (um)", default=1.50)
        self.param("wp", self.TypeDouble, "Forward pmos width, all fingers (um)", default=2.25)
        self.param("fingers", self.TypeInt, "Forward fingers", default=3)
        self.param("keeper_wn", self.TypeDouble, "Keeper nmos width (um)", default=0.30)
        self.param("keeper_wp", self.TypeDouble, "Keeper pmos width (um)", default=0.30)
        self.param("keeper_l", self.TypeDouble, "Keeper length (um)", default=1.00)

    def display_text_impl(self):
        return f"latch(keeper_l={self.keeper_l})"

    def produce_impl(self):
        nmos, pmos = latch_chains(self.wn, self.wp, self.fingers, self.keeper_wn, self.keeper_wp,
                                  self.keeper_l)
        place(self.cell, nmos)
        place(self.cell, pmos)
        join_gates(self.cell, nmos, pmos)
