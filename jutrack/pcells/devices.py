import pya

from jutrack import template as tp
from jutrack.pcells.shapes import box

KIT = "SG13_dev"
ENDCAP = tp.RULES["Gat.c"]


def place(cell, chain, dx=0.0):
    """Kit MOSFETs of a chain, in cell coordinates shifted by dx."""
    layout = cell.layout()
    for device in chain.devices:
        params = {"w": f"{device.w:.3f}u", "l": f"{device.l:.3f}u", "ng": str(device.ng)}
        kit = layout.create_cell(device.kind, KIT, params)
        if kit is None:
            raise RuntimeError(f"{KIT} has no PCell {device.kind}; is KLAYOUT_PATH set?")
        trans = pya.Trans(tp.dbu(device.x + dx), tp.dbu(device.y))
        cell.insert(pya.CellInstArray(kit.cell_index(), trans))


def join_gates(cell, nmos, pmos, dx=0.0):
    """Poly between nmos and pmos gates that share a column and a length."""
    tops = {round(g, 3): d for g, d in nmos.gates}
    for g, p in pmos.gates:
        n = tops.get(round(g, 3))
        if n is not None and abs(n.l - p.l) < 1e-6:
            box(cell, "GatPoly", g - p.l / 2 + dx, n.top + ENDCAP, g + p.l / 2 + dx, p.y - ENDCAP)
