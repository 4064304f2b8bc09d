from dataclasses import dataclass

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
STACK = {"w": 0.60, "l": 0.13, "n1_pairs": 3, "n2_pairs": 3, "footer_w": 1.20, "footer_l": 0.13}
PRECHARGE = {"w": 0.55, "l": 0.13}
LATCH = {"wn": 1.50, "wp": 2.25, "fingers": 3, "keeper_wn": 0.30, "keeper_wp": 0.30, "keeper_l": 1.00}
EVALUATE = {"wn": 0.74, "wp": 0.56, "inverter_wn": 0.74, "inverter_wp": 2.24,
            "inverter_fingers": 4, "l": 0.13, "inverter_l": 0.13}
OUTPUT = {"wn": 0.30, "wp": 0.30, "inverter_wn": 0.30, "inverter_wp": 0.60,
          "inverter_fingers": 2, "l": 1.60, "inverter_l": 0.13}

# STACK ORDER, gates and contact columns left to right
STACK_GATES = ["B_T", "A_T", "A_T", "A_F", "B_F", "B_T", "V", "V",
               "A_T", "B_F", "A_F", "B_T", "B_F", "A_F"]
STACK_NODES = ["n1", "x1", "n0", "x2", "n1", "x3", "n0", "VSS", "n0",
               "x4", "n2", "x5", "n0", "x6", "n2"]

# METAL1 LEVELS: V and the validity inputs pass over latch F, which uses 1 and 3
LEVEL = {"V": 0, "A_T": 1, "A_F": 2, "B_T": 3, "B_V": 4, "A_V": 5, "B_F": 6}
NODE_LEVEL = 1           # latch node to its forward gates; NAND2 output to its inverter
OUTPUT_LEVEL = 3         # latch output to its keeper gate
INPUT_PINS = ["A_V", "A_F", "A_T", "B_T", "B_F", "B_V"]

GAP = tp.RULES["Act.b"] + END      # contact column to contact column of two strips
MARGIN = 0.20                      # Activ from the cell side
ABOVE_VIA = 0.80                   # via height on nmos drains clear of the node buses
PIN_CLEAR = M2_WIDTH + tp.RULES["M2.b"]
VIA_REACH = tp.RULES["V1.a"] / 2 + tp.RULES["M2.c1"]


@dataclass
class Columns:
    """Contact and gate columns of an nmos and a pmos chain, mirrored about axis if given."""
    n: object
    p: object
    axis: float = None

    def _x(self, values):
        return [self.axis - v for v in values] if self.axis is not None else list(values)

    @property
    def nc(self):
        return self._x(self.n.contacts)

    @property
    def pc(self):
        return self._x(self.p.contacts)

    @property
    def ng(self):
        return self._x([g for g, _ in self.n.gates])

    @property
    def pg(self):
        return self._x([g for g, _ in self.p.gates])


def build(layout):
    # FLOORPLAN, left to right: output branch, evaluation branch (mirrored), latch F,
    # stack with the precharge pair over its footer, latch T (mirrored). Outputs sit on tracks.
    out_n, out_p = validation_chains(**OUTPUT)
    overhang = out_n.contacts[0] - min(out_n.contacts[0], out_p.contacts[0])
    x_out = on_track(MARGIN + END / 2 + overhang) - out_n.contacts[0]
    output = Columns(*validation_chains(x=x_out, **OUTPUT))

    ev_n, ev_p = validation_chains(**EVALUATE)
    right_of_output = max(output.nc[-1], output.pc[-1]) + GAP
    # mirrored, so its leftmost pmos column is the last one of the unmirrored chain
    ev_axis = right_of_output + max(ev_n.contacts[-1], ev_p.contacts[-1])
    evaluate = Columns(ev_n, ev_p, ev_axis)

    latch_n, latch_p = latch_chains(**LATCH)
    left_of_latch = max(evaluate.nc[0], evaluate.pc[0]) + GAP
    driven = on_track(left_of_latch + latch_n.contacts[1] - latch_n.contacts[0])
    x_latch = driven - latch_n.contacts[1]
    latch_f = Columns(*latch_chains(x=x_latch, **LATCH))

    # The footer's centre column sits on the half-track grid, so latch T, the mirror
    # image of latch F about it, has its output on a track too.
    x_stack = latch_f.nc[-1] + GAP - END / 2
    centre = stack_chain(x=x_stack, **STACK).contacts[7]
    half = tp.M2_TRACK_PITCH / 2
    x_stack += -(-tp.dbu(centre) // tp.dbu(half)) * half - centre
    stack = stack_chain(x=x_stack, **STACK)
    c = stack.contacts
    gates = [g for g, _ in stack.gates]
    precharge = precharge_chain(x=c[6] - END / 2, **PRECHARGE)

    t_axis = 2 * c[7] - x_latch
    latch_t = Columns(latch_n, latch_p, t_axis)
    far_right = 2 * c[7] - latch_f.nc[0]

    # input pins over the n1 half, between the latch F riser and the n1 riser at c[6]
    first_pin = on_track(latch_f.nc[-1] + PIN_CLEAR)
    pin_x = [first_pin + k * tp.M2_TRACK_PITCH for k in range(len(INPUT_PINS))]
    if pin_x[-1] > c[6] - PIN_CLEAR:
        raise RuntimeError(f"{NAME}: the input pins do not fit over the n1 half")

    sites = -(-tp.dbu(latch_t.nc[0] + END / 2 + MARGIN) // tp.dbu(tp.SITE_WIDTH))
    top = new_cell(layout, NAME, sites)
    d = Draw(top)

    # DEVICES
    d.instance("validation", OUTPUT, x_out)
    d.instance("validation", EVALUATE, ev_axis, mirror=True)
    d.instance("latch", LATCH, x_latch)
    d.instance("stack", STACK, x_stack)
    d.instance("precharge", PRECHARGE, precharge.x)
    d.instance("latch", LATCH, t_axis, mirror=True)

    n_bottom = tp.NMOS_BOTTOM
    stack_top = n_bottom + STACK["w"]

    # LATCHES
    latch_side(d, latch_f, "S_F")
    latch_side(d, latch_t, "S_T")

    # STACK SUPPLY AND NODES
    d.stub(c[7], 0, n_bottom + 0.1)
    d.stub(precharge.contacts[1], tp.PMOS_TOP - 0.1, tp.SITE_HEIGHT)
    for k, node in enumerate(STACK_NODES):
        if node == "n0":
            d.via(c[k], UNDER_LOW, m1="y", m2="x")
        elif node in ("n1", "n2"):
            d.via(c[k], UNDER_HIGH, m1="x", m2="x")
        elif node.startswith("x"):
            d.island(c[k], n_bottom, stack_top)
    n0 = [c[k] for k, node in enumerate(STACK_NODES) if node == "n0"]
    d.m2_bus(UNDER_LOW, n0[0], n0[-1])
    d.m2_bus(UNDER_HIGH, latch_f.nc[-1], c[6])
    d.m2_bus(UNDER_HIGH, c[8], latch_t.nc[-1])

    # precharge drains down to the node buses
    drain_y = tp.PMOS_TOP - PRECHARGE["w"] / 2
    for x in (c[6], c[8]):
        d.via(x, drain_y)
        d.m2_line(x, UNDER_HIGH - M2_WIDTH / 2, drain_y)

    # STACK GATES, the footer columns running on into the precharge pair
    for x, net in zip(gates, STACK_GATES):
        d.gate_pad(x, STACK["l"], LEVELS[LEVEL[net]], stack_top)
    for x in gates[6:8]:
        d.rect("GatPoly", x - STACK["l"] / 2, stack_top, x + STACK["l"] / 2,
               precharge.devices[0].y - ENDCAP)

    # VALIDATION BRANCHES
    v_x = branch(d, evaluate, EVALUATE, NODE_LEVEL)
    sv_x = branch(d, output, OUTPUT, NODE_LEVEL + 1)

    # V out on level 0; the bus runs on over the n2 half as far as over the n1 half
    ev_top = n_bottom + EVALUATE["wn"]
    d.stub(v_x, ev_top - 0.1, LEVELS[0])
    # every pmos drain column of the inverter comes down to level 0
    fingers = EVALUATE["inverter_fingers"]
    for x in evaluate.pc[1:fingers:2]:
        d.via(x, LEVELS[0], m1="x", m2="x")
        d.m2_line(x, LEVELS[0], drain_via(d, x))
    d.bus(LEVELS[0], min(evaluate.pc[1:fingers:2] + [v_x]), far_right)

    # S_V out on its track, above the node buses
    low = UNDER_HIGH + 0.46
    d.stub(sv_x, n_bottom + OUTPUT["wn"] - 0.1, low + 0.145, width=0.21)
    d.via(sv_x, low)
    sv_top = drain_via(d, sv_x)
    d.m2_line(sv_x, low, sv_top)
    d.pin("S_V", sv_x, low - VIA_REACH, sv_top + VIA_REACH)

    # INPUT BUSES AND PINS
    columns = {net: [] for net in LEVEL}
    for x, net in zip(gates, STACK_GATES):
        columns[net].append(x)
    for branch_columns in (evaluate, output):
        columns["B_V"].append(branch_columns.ng[1])
        columns["A_V"].append(branch_columns.ng[2])
    for net, x in zip(INPUT_PINS, pin_x):
        y = LEVELS[LEVEL[net]]
        d.via(x, y, m1="x", m2="y")
        d.rect("Metal2", x - M2_WIDTH / 2, y - 0.42, x + M2_WIDTH / 2, y + 0.42)
        d.pin(net, x, y - 0.42, y + 0.42)
        columns[net].append(x)
    # the validity buses cross latch T as they cross latch F, to keep the latches alike
    columns["A_V"].append(far_right)
    columns["B_V"].append(far_right)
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


def latch_side(d, cols, out):
    """Straps, node and output wiring of one latch side."""
    nc, ng = cols.nc, cols.ng
    fingers = LATCH["fingers"]
    rails = nc[0:fingers + 2:2] + [nc[fingers + 1]]
    drains = nc[1:fingers + 1:2]
    keeper = nc[-1]
    for x in rails:
        d.stub(x, 0, tp.NMOS_BOTTOM + 0.1)
        d.stub(x, tp.PMOS_TOP - 0.1, tp.SITE_HEIGHT)

    # output: drains joined on Metal2 and on the output level; the first is the pin
    y_low, y_high = ABOVE_VIA, tp.PMOS_TOP - LATCH["wp"] / fingers + 0.15
    y_out = LEVELS[OUTPUT_LEVEL]
    for k, x in enumerate(drains):
        d.via(x, y_low)
        d.via(x, y_high)
        d.m2_line(x, y_low, y_high)
        d.via(x, y_out, m1="x")
        if k == 0:
            d.pin(out, x, y_low - VIA_REACH, y_high + VIA_REACH)
    d.gate_pad(ng[-1], LATCH["keeper_l"], y_out, y_out)
    d.bus(y_out, min(drains + [ng[-1]]), max(drains + [ng[-1]]))

    # node: keeper drains on the Metal2 riser, forward gates on the node level
    y_node = LEVELS[NODE_LEVEL]
    d.via(keeper, UNDER_HIGH, m1="x", m2="x")
    d.stub(keeper, tp.NMOS_BOTTOM, UNDER_HIGH)
    keeper_y = drain_via(d, keeper)
    d.m2_line(keeper, UNDER_HIGH, keeper_y)
    d.via(keeper, y_node, m1="x")
    for x in ng[:fingers]:
        d.gate_pad(x, 0.13, y_node, y_node)
    d.bus(y_node, min(ng[:fingers] + [keeper]), max(ng[:fingers] + [keeper]))


def branch(d, cols, size, level):
    """NAND2 output to the inverter gates, A_V and B_V pads and rails of one branch.

    Returns the output column.
    """
    y = LEVELS[level]
    nc, pc, ng, pg = cols.nc, cols.pc, cols.ng, cols.pg
    fingers = size["inverter_fingers"]
    n_out, p_out = nc[3], pc[-2]
    d.stub(n_out, tp.NMOS_BOTTOM + size["wn"] - 0.1, y)
    p_y = drain_via(d, p_out)
    d.m2_line(p_out, y, p_y)
    d.via(p_out, y, m1="x")
    xs = [ng[0]]
    for k in range(fingers - 1):
        d.gate_pad(pg[k], size["inverter_l"], y, cols.p.devices[0].y - ENDCAP)
        xs.append(pg[k])
    d.gate_pad(ng[0], size["inverter_l"], y, y)
    d.bus(y, min(xs + [n_out]), max(xs + [n_out]))

    d.gate_pad(ng[1], size["l"], LEVELS[LEVEL["B_V"]], LEVELS[LEVEL["B_V"]])
    d.gate_pad(ng[2], size["l"], LEVELS[LEVEL["A_V"]], LEVELS[LEVEL["A_V"]])
    d.stub(nc[1], 0, tp.NMOS_BOTTOM + 0.1)
    d.island(nc[2], tp.NMOS_BOTTOM, tp.NMOS_BOTTOM + size["wn"])
    for x in pc[fingers % 2::2]:
        d.stub(x, tp.PMOS_TOP - 0.1, tp.SITE_HEIGHT)
    return nc[0]
