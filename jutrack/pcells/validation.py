import json

import pya

from jutrack import template as tp
from jutrack.pcells.chain import END, PITCH, chain
from jutrack.pcells.devices import join_gates, place

L = 0.13
GAP = tp.RULES["Act.b"] + END      # contact column to contact column of two strips


def strip(kind, first_column, specs):
    """Chain whose first contact column lies at first_column."""
    edge = tp.NMOS_BOTTOM if kind == "nmos" else tp.PMOS_TOP
    return chain(kind, first_column - END / 2, edge, specs)


def output_chains(s, x=0.0):
    """S_V branch: NAND2, a slow-rising inverter loaded by a gate capacitor, an inverter
    and the output inverter. Returns (nmos chains, pmos chains), left to right.

    nmos: nand [SB, vx2, VSS]; [sc0, VSS, VSS, sc1] for the slow inverter, the load and
    the inverter; [VSS, S_V] for the output. pmos: [VDD, SB, VDD, sc0] for the nand and the
    slow inverter; [VDD, sc1, VDD, S_V, VDD] for the inverter and the output. The sc0,
    sc1 and S_V columns of both rows are aligned.
    """
    nand_n = strip("nmos", x, [(s["nand_wn"], L, 1), (s["nand_wn"], L, 1)])
    upper = strip("pmos", x, [(s["nand_wp"], L, 1), (s["nand_wp"], L, 1),
                              (s["slow_wp"], s["slow_l"], 1)])
    sc0 = upper.contacts[-1]
    if sc0 - nand_n.contacts[-1] < GAP:
        raise ValueError("the slow inverter's nmos overlaps the nand")
    middle = strip("nmos", sc0, [(s["slow_wn"], L, 1), (s["load_w"], s["load_l"], 1),
                                 (s["inverter_wn"], L, 1)])
    lower = strip("pmos", middle.contacts[2], [(s["inverter_wp"], L, 2), (s["out_wp"], L, 2)])
    out_n = strip("nmos", middle.contacts[3] + GAP, [(s["out_wn"], L, 1)])
    return [nand_n, middle, out_n], [upper, lower]


def evaluate_chains(s, x=0.0):
    """V branch: NAND2 and inverter sharing the VSS and VDD columns.

    Columns: [VB, vx1, VSS, V] under [VDD, VB, VDD, V, VDD, V, VDD].
    """
    nmos = strip("nmos", x, [(s["nand_wn"], L, 1), (s["nand_wn"], L, 1), (s["inverter_wn"], L, 1)])
    pmos = strip("pmos", x, [(s["nand_wp"], L, 1), (s["nand_wp"], L, 1),
                             (s["inverter_wp"], L, s["inverter_fingers"])])
    return [nmos], [pmos]


BRANCHES = {"output": output_chains, "evaluate": evaluate_chains}


class Validation(pya.PCellDeclarationHelper):
    """One branch of the validation track on A_V and B_V."""

    def __init__(self):
        super().__init__()
        self.param("branch", self.TypeString, "output or evaluate", default="evaluate")
        self.param("sizes", self.TypeString, "Device sizes, JSON", default="{}")

    def display_text_impl(self):
        return f"validation({self.branch})"

    def produce_impl(self):
        nmos, pmos = BRANCHES[self.branch](json.loads(self.sizes))
        for strip_ in nmos + pmos:
            place(self.cell, strip_)
        for n in nmos:
            for p in pmos:
                join_gates(self.cell, n, p)
