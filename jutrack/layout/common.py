import pya

from jutrack import template as tp
from jutrack.pcells import load
from jutrack.pcells.shapes import box, square, text

DEVICE_LIBRARY = "SG13_dev"


def new_cell(layout, name, sites):
    top = layout.create_cell(name)
    guard = layout.create_cell("guard", load(), {"sites": sites})
    top.insert(pya.CellInstArray(guard.cell_index(), pya.Trans()))
    width = tp.cell_width(sites)
    text(top, "Metal1.text", "VSS", width / 2, tp.VSS_Y)
    text(top, "Metal1.text", "VDD", width / 2, tp.VDD_Y)
    for y in (tp.VSS_Y, tp.VDD_Y):
        box(top, "Metal1.pin", 0, y - tp.RAIL_WIDTH / 2, width, y + tp.RAIL_WIDTH / 2)
    return top


def device(top, kind, x, y, w, l, fingers=1):
    """Kit MOSFET with the lower left corner of its Activ at (x, y)."""
    layout = top.layout()
    params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(fingers)}
    cell = layout.create_cell(kind, DEVICE_LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"{DEVICE_LIBRARY} has no PCell {kind}; is KLAYOUT_PATH set?")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(tp.dbu(x), tp.dbu(y))))
    return cell


def pin(top, net, track, y):
    """Metal1 landing, Via1 and the Metal2 pin of a signal on its track."""
    x = tp.m2_track(track)
    square(top, "Metal1", x, y, tp.M1_PAD)
    square(top, "Via1", x, y, tp.VIA1)
    half_w = tp.M2_PIN_WIDTH / 2
    half_l = tp.M2_PIN_LENGTH / 2
    for name in ("Metal2", "Metal2.pin"):
        box(top, name, x - half_w, y - half_l, x + half_w, y + half_l)
    text(top, "Metal2.text", net, x, y)
    return x


def poly_contact(top, x, y):
    """Cont on a GatPoly pad with a Metal1 cover, endcaps along x."""
    cont = tp.RULES["Cnt.a"]
    square(top, "GatPoly", x, y, cont + 2 * tp.RULES["Cnt.d"])
    square(top, "Cont", x, y, cont)
    half = cont / 2
    box(top, "Metal1", x - half - tp.RULES["M1.c1"], y - half,
        x + half + tp.RULES["M1.c1"], y + half)


# kit nmos and pmos PCells: a contact column Cnt.c inside the Activ edge
# and Cnt.f from the gate
CONT = tp.RULES["Cnt.a"]
CONT_INSET = tp.RULES["Cnt.c"]
SOURCE_DRAIN = CONT_INSET + CONT + tp.RULES["Cnt.f"]


def columns(x, length):
    """Contact columns (left, right) of a one-finger device at Activ x."""
    left = (x + CONT_INSET, x + CONT_INSET + CONT)
    right_edge = x + 2 * SOURCE_DRAIN + length
    right = (right_edge - CONT_INSET - CONT, right_edge - CONT_INSET)
    return left, right
