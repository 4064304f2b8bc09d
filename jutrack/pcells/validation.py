import pya

from jutrack import template as tp
from jutrack.pcells.chain import PITCH, chain
from jutrack.pcells.devices import join_gates, place


def validation_chains(wn, wp, inverter_wn, inverter_wp, inverter_fingers, l, inverter_l=None, x=0.0):
    """NAND2 of A_V and B_V and its inverter, columns out, gate, rail, B_V, inner, A_V, nand out."""
    inverter_l = inverter_l or l
    nmos = chain("nmos", x, tp.NMOS_BOTTOM, [(inverter_wn, inverter_l, 1), (wn, l, 1), (wn, l, 1)])
    shift = (inverter_fingers - 1) * (PITCH + inverter_l)
    pmos = chain("pmos", x - shift, tp.PMOS_TOP,
                 [(inverter_wp, inverter_l, inverter_fingers), (wp, l, 1), (wp, l, 1)])
    return nmos, pmos


class Validation(pya.PCellDeclarationHelper):
    """One branch of the validation track: NAND2 on A_V and B_V followed by an inverter."""

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "NAND2 nmos width (um)", default=0.74)
        self.param("wp", self.TypeDouble, "NAND2 pmos width (um)", default=0.56)
        self.param("inverter_wn", self.TypeDouble, "Inverter nmos width (um)", default=0.74)
        self.param("inverter_wp", self.TypeDouble, "Inverter pmos width, all fingers (um)", default=1.12)
        self.param("inverter_fingers", self.TypeInt, "Inverter pmos fingers", default=2)
        self.param("l", self.TypeDouble, "NAND2 length (um)", default=0.13)
        self.param("inverter_l", self.TypeDouble, "Inverter length (um)", default=0.13)

    def display_text_impl(self):
        return f"validation(l={self.l})"

    def produce_impl(self):
        nmos, pmos = validation_chains(self.wn, self.wp, self.inverter_wn, self.inverter_wp,
                                       self.inverter_fingers, self.l, self.inverter_l)
        place(self.cell, nmos)
        place(self.cell, pmos)
        join_gates(self.cell, nmos, pmos)
