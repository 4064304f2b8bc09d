from jutrack import template as tp
from jutrack.layout.draw import CONT, SOURCE_DRAIN, Draw, columns, new_cell

SITES = 3
WN = 0.74            # X1 drive of the kit's sg13g2_inv_1
WP = 1.12
L = 0.13
X = 0.30             # Activ left edge
PIN_TRACK_Y = 6


def build(layout):
    top = new_cell(layout, "JU_INV_X1", SITES)
    d = Draw(top)

    # DEVICES
    nmos_y = tp.NMOS_BOTTOM
    pmos_y = tp.PMOS_TOP - WP
    d.device("nmos", X, nmos_y, WN, L)
    d.device("pmos", X, pmos_y, WP, L)
    source, drain = columns(X, L)
    gate = X + SOURCE_DRAIN

    # SUPPLY STRAPS
    d.rect("Metal1", source[0], tp.VSS_Y, source[1], nmos_y + WN)
    d.rect("Metal1", source[0], pmos_y, source[1], tp.VDD_Y)

    # GATE AND INPUT
    y = tp.m1_track(PIN_TRACK_Y)
    d.rect("GatPoly", gate, nmos_y + WN, gate + L, pmos_y)
    # contact pad left of the gate, its Metal1 endcap clear of the drain column
    contact_x = drain[0] - tp.RULES["M1.b"] - tp.RULES["M1.c1"] - CONT / 2
    d.poly_contact(contact_x, y)
    a_x = d.track_pin("A", 0, y)
    d.rect("Metal1", a_x, y - CONT / 2, contact_x, y + CONT / 2)

    # OUTPUT
    d.rect("Metal1", drain[0], nmos_y, drain[1], pmos_y + WP)
    y_x = d.track_pin("Y", 2, y)
    d.rect("Metal1", drain[0], y - tp.M1_PAD / 2, y_x, y + tp.M1_PAD / 2)
    return top
