from jutrack import template as tp
from jutrack.layout.common import new_cell
from jutrack.layout.draw import LEVELS, UNDER_HIGH, UNDER_LOW, Draw, M2_WIDTH, on_track
from jutrack.pcells.chain import END
from jutrack.pcells.devices import ENDCAP
from jutrack.pcells.latch import latch_chains
from jutrack.pcells.precharge import precharge_chain
from jutrack.pcells.stack import stack_chain
from jutrack.pcells.validation import validation_chains

NAME = "JU_BSTTL_NAND2_X1"

# SIZES, as in cells/JU_BSTTL_NAND2_X1.spice
STACK = {"w": 0.50, "l": 0.13, "n1_pairs": 3, "n2_pairs": 3, "footer_w": 1.00, "footer_l": 0.13}
PRECHARGE = {"w": 0.55, "l": 0.13}
LATCH = {"wn": 1.48, "wp": 2.24, "keeper_wn": 0.30, "keeper_wp": 0.30, "keeper_l": 1.00}
EVALUATE = {"wn": 0.74, "wp": 0.56, "inverter_wn": 0.74, "inverter_wp": 1.12,
            "inverter_fingers": 2, "l": 0.13}
OUTPUT = {"wn": 0.30, "wp": 0.30, "inverter_wn": 0.30, "inverter_wp": 0.30,
          "inverter_fingers": 1, "l": 0.60}

# STACK ORDER, gates left to right with their contact columns
STACK_GATES = ["B_T", "A_T", "A_T", "A_F", "B_F", "B_T", "V", "V",
               "A_T", "B_F", "A_F", "B_T", "B_F", "A_F"]
STACK_NODES = ["n1", "x1", "n0", "x2", "n1", "x3", "n0", "VSS", "n0",
               "x4", "n2", "x5", "n0", "x6", "n2"]

# METAL1 LEVELS
LEVEL = {"V": 0, "A_T": 1, "A_F": 2, "B_T": 3, "B_F": 4, "A_V": 5, "B_V": 6}
NODE_LEVEL = 1           # latch node to its forward gates, and the NAND2 output
OUTPUT_LEVEL = 3         # latch output to its keeper gate
INPUT_PINS = ["A_V", "A_F", "A_T", "B_T", "B_F", "B_V"]

GAP = tp.RULES["Act.b"] + END      # contact column to contact column of two strips
MARGIN = 0.20                      # Activ from the cell side
ABOVE_VIA = 0.85                   # via height on nmos stubs away from the buses
PIN_CLEAR = M2_WIDTH + tp.RULES["M2.b"]
VIA_REACH = tp.RULES["V1.a"] / 2 + tp.RULES["M2.c1"]


def mirrored(columns, axis):
    return [axis - c for c in columns]


def build(layout):
    # FLOORPLAN, snapping each output column onto a Metal2 track
    latch_n, latch_p = latch_chains(**LATCH)
    left = MARGIN + END / 2
    x_latch_f = on_track(left + (latch_n.contacts[1] - latch_n.contacts[0])) - latch_n.contacts[1]
    f_n, f_p = latch_chains(x=x_latch_f, **LATCH)

    x_stack = f_n.contacts[-1] + GAP - END / 2
    stack = stack_chain(x=x_stack, **STACK)
    c = stack.contacts
    gates = [g for g, _ in stack.gates]
    precharge = precharge_chain(x=c[6] - END / 2, **PRECHARGE)

    # input pins over the n1 half, between the latch F riser and the n1 riser at c[6]
    first_pin = on_track(f_n.contacts[-1] + PIN_CLEAR)
    pin_x = [first_pin + k * tp.M2_TRACK_PITCH for k in range(len(INPUT_PINS))]
    if pin_x[-1] > c[6] - PIN_CLEAR:
        raise RuntimeError(f"{NAME}: the input pins do not fit over the n1 half")
    x_evaluate = c[-1] + GAP - END / 2
    ev_n, ev_p = validation_chains(x=x_evaluate, **EVALUATE)
    out_c0 = on_track(ev_n.contacts[-1] + GAP)
    out_n, out_p = validation_chains(x=out_c0 - END / 2, **OUTPUT)

    # latch T is latch F mirrored; its keeper drain column faces the output branch
    keeper_t = out_n.contacts[-1] + GAP
    driven_t = on_track(keeper_t + latch_n.contacts[-1] - latch_n.contacts[1])
    axis = driven_t + latch_n.contacts[1]
    t_contacts = mirrored(latch_n.contacts, axis)
    t_gates = mirrored([g for g, _ in latch_n.gates], axis)

    sites = -(-tp.dbu(t_contacts[0] + END / 2 + MARGIN) // tp.dbu(tp.SITE_WIDTH))
    top = new_cell(layout, NAME, sites)
    d = Draw(top)

    # DEVICES
    d.instance("latch", LATCH, x_latch_f)
    d.instance("stack", STACK, x_stack)
    d.instance("precharge", PRECHARGE, precharge.x)
    d.instance("validation", EVALUATE, x_evaluate)
    d.instance("validation", OUTPUT, out_c0 - END / 2)
    d.instance("latch", LATCH, axis, mirror=True)

    n_top = tp.NMOS_BOTTOM
    stack_top = n_top + STACK["w"]

    # LATCHES
    latch_side(d, f_n, f_p, [g for g, _ in f_n.gates], f_n.contacts, "S_F")
    latch_side(d, latch_n, latch_p, t_gates, t_contacts, "S_T")

    # STACK SUPPLY AND NODES
    d.stub(c[7], 0, n_top + 0.1)
    d.stub(precharge.contacts[1], tp.PMOS_TOP - 0.1, tp.SITE_HEIGHT)
    for k, node in enumerate(STACK_NODES):
        if node == "n0":
            d.via(c[k], UNDER_LOW, m1="y", m2="x")
        elif node in ("n1", "n2"):
            d.via(c[k], UNDER_HIGH, m1="x", m2="x")
    n0 = [c[k] for k, node in enumerate(STACK_NODES) if node == "n0"]
    d.m2_bus(UNDER_LOW, n0[0], n0[-1])
    for k, node in enumerate(STACK_NODES):
        if node.startswith("x"):
            d.island(c[k], n_top, stack_top + 0.10)
    d.m2_bus(UNDER_HIGH, f_n.contacts[-1], c[6])
    d.m2_bus(UNDER_HIGH, c[8], t_contacts[-1])

    # precharge drains down to the node buses
    drain_y = tp.PMOS_TOP - PRECHARGE["w"] / 2
    for x in (c[6], c[8]):
        d.via(x, drain_y)
        d.m2_line(x, UNDER_HIGH - M2_WIDTH / 2, drain_y)

    # STACK GATES
    for x, net in zip(gates, STACK_GATES):
        d.gate_pad(x, STACK["l"], LEVELS[LEVEL[net]], stack_top)
    for x in gates[6:8]:
        d.rect("GatPoly", x - STACK["l"] / 2, stack_top, x + STACK["l"] / 2,
               precharge.devices[0].y - ENDCAP)

    # EVALUATION BRANCH: V out, VB inner
    v_x = ev_n.contacts[0]
    ev_top = n_top + EVALUATE["wn"]
    d.stub(v_x, ev_top - 0.1, LEVELS[0])
    d.via(v_x, LEVELS[0], m1="x", m2="x")
    d.via(v_x, tp.PMOS_TOP - 0.28)
    d.m2_line(v_x, LEVELS[0], tp.PMOS_TOP - 0.28)
    d.bus(LEVELS[0], gates[6], v_x)
    branch(d, ev_n, ev_p, EVALUATE, NODE_LEVEL)

    # OUTPUT BRANCH: S_V out on its track, SB inner
    sv_x = out_n.contacts[0]
    low = UNDER_HIGH + 0.46
    d.stub(sv_x, n_top + OUTPUT["wn"] - 0.1, low + 0.145, width=0.21)
    d.via(sv_x, low)
    sv_top = drain_via(d, sv_x)
    d.m2_line(sv_x, low, sv_top)
    d.pin("S_V", sv_x, low - VIA_REACH, sv_top + VIA_REACH)
    d.island(out_n.contacts[2], n_top, n_top + OUTPUT["wn"])
    branch(d, out_n, out_p, OUTPUT, NODE_LEVEL + 1)

    # INPUT BUSES AND PINS
    columns = {net: [] for net in LEVEL}
    for x, net in zip(gates, STACK_GATES):
        columns[net].append(x)
    for n, p in ((ev_n, ev_p), (out_n, out_p)):
        columns["B_V"].append(n.gates[1][0])
        columns["A_V"].append(n.gates[2][0])
    for net, x in zip(INPUT_PINS, pin_x):
        y = LEVELS[LEVEL[net]]
        d.via(x, y, m1="x", m2="y")
        d.rect("Metal2", x - M2_WIDTH / 2, y - 0.42, x + M2_WIDTH / 2, y + 0.42)
        d.pin(net, x, y - 0.42, y + 0.42)
        columns[net].append(x)
    for net in ("A_T", "A_F", "B_T", "B_F", "A_V", "B_V"):
        d.bus(LEVELS[LEVEL[net]], min(columns[net]), max(columns[net]))
    return top


def drain_via(d, x):
    """Via on a pmos drain, its Metal1 grown towards the rail to M1.d."""
    top = tp.VDD_Y - tp.RAIL_WIDTH / 2 - tp.RULES["M1.b"]
    bottom = top - 0.45
    d.stub(x, bottom, top, width=0.21)
    y = (top + bottom) / 2
    d.via(x, y)
    return y


def latch_side(d, n, p, n_gates, contacts, out):
    """Straps, node and output wiring of one latch side; columns may be mirrored."""
    rails = contacts[0:1] + contacts[2:4]
    driven, keeper = contacts[1], contacts[4]
    p_bottom = p.devices[0].y
    for x in rails:
        d.stub(x, 0, tp.NMOS_BOTTOM + 0.1)
        d.stub(x, tp.PMOS_TOP - 0.1, tp.SITE_HEIGHT)

    # output: drains joined on Metal2, which is the pin
    y_low, y_high = ABOVE_VIA, p_bottom + 0.15
    d.via(driven, y_low)
    d.via(driven, y_high)
    d.m2_line(driven, y_low, y_high)
    d.pin(out, driven, y_low - 0.145, y_high + 0.145)
    y_out = LEVELS[OUTPUT_LEVEL]
    d.via(driven, y_out, m1="x")
    d.gate_pad(n_gates[2], n.devices[1].l, y_out, y_out)
    d.bus(y_out, driven, n_gates[2])

    # node: keeper drains up the Metal2 riser, forward gates on the node level
    y_node = LEVELS[NODE_LEVEL]
    d.via(keeper, UNDER_HIGH, m1="x", m2="x")
    d.stub(keeper, tp.NMOS_BOTTOM, UNDER_HIGH)
    keeper_y = drain_via(d, keeper)
    d.m2_line(keeper, UNDER_HIGH, keeper_y)
    d.via(keeper, y_node, m1="x")
    for x in n_gates[:2]:
        d.gate_pad(x, 0.13, y_node, y_node)
    d.bus(y_node, n_gates[0], keeper)


def branch(d, n, p, size, level):
    """NAND2 output of a validation branch to its inverter gates, on one level."""
    y = LEVELS[level]
    gate_x = n.gates[0][0]
    n_out = n.contacts[3]
    p_out = p.contacts[-2]
    d.stub(n_out, tp.NMOS_BOTTOM + size["wn"] - 0.1, y)
    p_y = drain_via(d, p_out)
    d.m2_line(p_out, y, p_y)
    d.via(p_out, y, m1="x")
    xs = [gate_x]
    for k in range(size["inverter_fingers"] - 1):
        extra = p.gates[k][0]
        d.gate_pad(extra, size["l"], y, p.devices[0].y - ENDCAP)
        xs.append(extra)
    d.gate_pad(gate_x, size["l"], y, y)
    d.bus(y, min(xs), n_out)

    # A_V and B_V pads, rails
    d.gate_pad(n.gates[1][0], size["l"], LEVELS[LEVEL["B_V"]], LEVELS[LEVEL["B_V"]])
    d.gate_pad(n.gates[2][0], size["l"], LEVELS[LEVEL["A_V"]], LEVELS[LEVEL["A_V"]])
    d.stub(n.contacts[1], 0, tp.NMOS_BOTTOM + 0.1)
    for x in p.contacts[size["inverter_fingers"] % 2::2]:
        d.stub(x, tp.PMOS_TOP - 0.1, tp.SITE_HEIGHT)
