import json
from types import SimpleNamespace

from jutrack import template as tp
from jutrack.layout.draw import Draw, M2_WIDTH, new_cell, on_track
from jutrack.pcells.chain import END
from jutrack.pcells.devices import ENDCAP
from jutrack.pcells.latch import latch_chains
from jutrack.pcells.precharge import precharge_chain
from jutrack.pcells.stack import stack_chain
from jutrack.pcells.validation import GAP, evaluate_chains, output_chains

# SIZES, shared by every triple-track cell; the stack's pair counts are the cell's own
STACK = {"w": 1.00, "l": 0.13, "footer_w": 6.00, "footer_l": 0.13, "footer_fingers": 6}
PRECHARGE = {"w": 1.90, "l": 0.13, "fingers": 2}
LATCH = {"wn": 1.00, "wp": 1.90, "fingers": 2, "fingers_p": 2, "keeper_wn": 0.0, "keeper_wp": 0.30,
         "keeper_l": 0.50}
EVALUATE = {"nand_wn": 1.70, "nand_wp": 0.95, "inverter_wn": 1.70, "inverter_wp": 3.80,
            "inverter_fingers": 4}
OUTPUT = {"nand_wn": 0.40, "nand_wp": 0.95, "slow_wn": 1.00, "slow_wp": 0.95, "slow_l": 0.35,
          "load_w": 1.00, "load_l": 0.50, "inverter_wn": 1.00, "inverter_wp": 1.60,
          "out_wn": 1.00, "out_wp": 1.60}

# METAL1 LEVELS between the nmos and pmos rows, the first M1.b above a 1 um nmos column
LEVELS = [1.765 + 0.39 * k for k in range(5)]
KEEPER_PAD = 3.95                  # keeper gate contact, under the keeper's Activ
LEVEL = {"A_T": 0, "A_F": 1, "B_T": 2, "B_F": 3, "V": 4, "B_V": 2, "A_V": 3}
PINS = ["A_V", "A_F", "A_T", "B_V", "B_T", "B_F"]

# METAL2 BUSES over the stack strip
N0_BUS = 0.70
NODE_BUS = 1.18                    # n1 left of the centre, n2 right of it
GATE_STRAP = 1.27                  # poly joining the latch nmos gates, above their Activ
TOP_STRAP = 4.30                   # Metal2 joining pmos drains of one net
MARGIN = 0.20                      # Activ from the cell side
VIA_REACH = tp.RULES["V1.a"] / 2 + tp.RULES["M2.c1"]
PIN_CLEAR = M2_WIDTH + tp.RULES["M2.b"]
LINE = tp.RULES["M1.a"]            # long level buses, narrow to cut their coupling
GROW = 0.47                        # Metal1 of a short drain column with a via, 0.21 wide, for M1.d


def build(layout, name, stack_gates, stack_nodes):
    """One triple-track cell; stack_gates and stack_nodes give the pull-down strip left to
    right, its pairs on n1, the footer on V, then its pairs on n2."""
    fingers = STACK["footer_fingers"]
    footer = stack_gates.index("V")
    if stack_gates[footer:footer + fingers] != ["V"] * fingers or footer % 2 \
            or (len(stack_gates) - footer - fingers) % 2 or len(stack_nodes) != len(stack_gates) + 1:
        raise RuntimeError(f"{name}: the stack is not pairs, the footer, then pairs")
    sizes = {**STACK, "n1_pairs": footer // 2, "n2_pairs": (len(stack_gates) - footer - fingers) // 2}
    # OUTPUT AND EVALUATION BRANCHES, left
    first = on_track(MARGIN + END / 2)
    out_n, out_p = output_chains(OUTPUT, first)
    # the S_V riser is the output inverter's drain column, which must lie on a track
    shift = on_track(out_n[-1].contacts[1]) - out_n[-1].contacts[1]
    out_n, out_p = output_chains(OUTPUT, first + shift)
    x_output = first + shift
    right = max(c.contacts[-1] for c in out_n + out_p)
    x_evaluate = right + GAP
    ev_n, ev_p = evaluate_chains(EVALUATE, x_evaluate)

    # PINS over the V inverter's pmos, clear of its output riser. V comes down to its level
    # on B_V's track, above that pin, four tracks from S_F.
    pin_x = [on_track(ev_n[0].contacts[3] + PIN_CLEAR) + k * tp.M2_TRACK_PITCH
             for k in range(len(PINS))]
    pins = dict(zip(PINS, pin_x))
    v_out = pins["B_V"]

    # LATCH F with one free track after the pins, which keeps S_F's coupling to B_F small,
    # then the stack; the footer's centre column on the half-track grid so that latch T,
    # the mirror image of latch F, has its output on a track
    latch_n, latch_p = latch_chains(**LATCH)
    s_f = pin_x[-1] + 2 * tp.M2_TRACK_PITCH
    x_latch = s_f - latch_n.contacts[1]
    if x_latch + END / 2 - max(ev_n[0].contacts[-1], ev_p[0].contacts[-1]) < GAP:
        raise RuntimeError(f"{name}: latch F overlaps the evaluation branch")
    lf_n, lf_p = latch_chains(x=x_latch, **LATCH)
    x_stack = lf_n.contacts[-1] + GAP - END / 2
    centre_column = footer + fingers // 2
    centre = stack_chain(x=x_stack, **sizes).contacts[centre_column]
    half = tp.M2_TRACK_PITCH / 2
    x_stack += -(-tp.dbu(centre) // tp.dbu(half)) * half - centre
    stack = stack_chain(x=x_stack, **sizes)
    c = stack.contacts
    axis = c[centre_column]
    gates = [g for g, _ in stack.gates]
    precharge = precharge_chain(x=c[centre_column - 2] - END / 2, **PRECHARGE)

    def mirror(x):
        return 2 * axis - x

    far_right = mirror(x_latch) + END / 2
    sites = -(-tp.dbu(far_right + MARGIN) // tp.dbu(tp.SITE_WIDTH))
    top = new_cell(layout, name, sites)
    d = Draw(top)

    # DEVICES
    d.instance("validation", {"branch": "output", "sizes": json.dumps(OUTPUT)}, x_output)
    d.instance("validation", {"branch": "evaluate", "sizes": json.dumps(EVALUATE)}, x_evaluate)
    d.instance("latch", LATCH, x_latch)
    d.instance("stack", sizes, x_stack)
    d.instance("precharge", PRECHARGE, precharge.x)
    d.instance("latch", LATCH, 2 * axis - x_latch, mirror=True)

    levels = {net: LEVELS[k] for net, k in LEVEL.items()}

    # OUTPUT BRANCH
    nand_n, middle, inv_n = out_n
    upper, lower = out_p
    supply(d, nand_n, [2], upper, [0, 2])
    supply(d, middle, [1, 2], lower, [0, 2, 4])
    supply(d, inv_n, [0], lower, [])
    validity_pads(d, nand_n, levels)
    d.island(nand_n.contacts[1], tp.NMOS_BOTTOM, tp.NMOS_BOTTOM + OUTPUT["nand_wn"])
    middle_top = middle.devices[0].top
    upper_bottom = upper.devices[0].y - ENDCAP
    lower_bottom = lower.devices[0].y - ENDCAP

    # SB: NAND2 drains to the slow inverter's gates, on level 4
    sb_low = column_riser(d, nand_n.contacts[0], low_via(nand_n), LEVELS[4], nand_n)
    column_riser(d, upper.contacts[1], high_via(upper), LEVELS[4], upper)
    slow_n, slow_p = middle.gates[0][0], upper.gates[2][0]
    d.gate_pad(slow_n, 0.13, LEVELS[4], middle_top)
    d.gate_pad(slow_p, OUTPUT["slow_l"], LEVELS[4], upper_bottom)
    d.bus(LEVELS[4], sb_low, max(slow_n, slow_p))

    # sc0: slow inverter drains to the load and the inverter's gates, on level 1
    sc0 = middle.contacts[0]
    joined_drains(d, sc0, middle, [upper.contacts[3]], upper)
    d.via(sc0, LEVELS[1], m1="x")
    load_gate, inverter_gate = middle.gates[1][0], middle.gates[2][0]
    d.gate_pad(load_gate, OUTPUT["load_l"], LEVELS[1], middle_top)
    d.gate_pad(inverter_gate, 0.13, LEVELS[1], LEVELS[1])
    d.gate_pad(lower.gates[1][0], 0.13, LEVELS[1], lower_bottom)
    d.bus(LEVELS[1], sc0, lower.gates[1][0])

    # sc1: inverter drains to the output inverter's gates, on level 0
    sc1 = middle.contacts[3]
    joined_drains(d, sc1, middle, [lower.contacts[1]], lower)
    d.via(sc1, LEVELS[0], m1="x")
    d.gate_pad(lower.gates[2][0], 0.13, LEVELS[0], LEVELS[0])
    d.gate_pad(lower.gates[3][0], 0.13, LEVELS[0], lower_bottom)
    d.bus(LEVELS[0], sc1, lower.gates[3][0])

    # S_V: output inverter drains, the nmos column is the pin
    s_v = inv_n.contacts[1]
    low, high = joined_drains(d, s_v, inv_n, [lower.contacts[3]], lower)
    d.pin("S_V", s_v, low - VIA_REACH, high + VIA_REACH)

    # EVALUATION BRANCH
    en, ep = ev_n[0], ev_p[0]
    supply(d, en, [2], ep, [0, 2, 4, 6])
    validity_pads(d, en, levels)
    vb_low = column_riser(d, en.contacts[0], low_via(en), LEVELS[4], en)
    column_riser(d, ep.contacts[1], high_via(ep), LEVELS[4], ep)
    inverter_gates = [g for g, _ in ep.gates[2:]]
    for g, dev in ep.gates[3:]:
        d.gate_pad(g, dev.l, LEVELS[4], dev.y - ENDCAP)
    d.gate_pad(ep.gates[2][0], 0.13, LEVELS[4], LEVELS[4])
    d.bus(LEVELS[4], vb_low, max(inverter_gates))

    # V: inverter drains, out on level 4 right of the gate pads
    v_cols = [ep.contacts[3], ep.contacts[5]]
    joined_drains(d, en.contacts[3], en, v_cols, ep)
    d.m2_bus(TOP_STRAP, v_cols[-1], v_out)
    d.via(v_out, LEVELS[4], m1="x")
    d.m2_line(v_out, LEVELS[4], TOP_STRAP)

    # VALIDITY BUSES to their pins
    a_v = [nand_n.gates[0][0], en.gates[0][0]]
    b_v = [nand_n.gates[1][0], en.gates[1][0]]
    for net, xs in (("A_V", a_v), ("B_V", b_v)):
        input_pin(d, net, pins[net], levels[net])
        d.bus(levels[net], min(xs), pins[net], width=LINE)

    # LATCHES
    latch_side(d, lf_n, lf_p, "S_F")
    latch_side(d, mirrored(lf_n, mirror), mirrored(lf_p, mirror), "S_T")

    # STACK SUPPLY AND NODES
    n_top = tp.NMOS_BOTTOM + STACK["w"]
    for k, node in enumerate(stack_nodes):
        if node == "n0":
            d.via(c[k], N0_BUS, m1="y", m2="x")
        elif node in ("n1", "n2"):
            d.via(c[k], NODE_BUS, m1="y", m2="x")
        elif node == "VSS":
            d.stub(c[k], 0, tp.NMOS_BOTTOM + 0.1)
    n0 = [c[k] for k, node in enumerate(stack_nodes) if node == "n0"]
    d.m2_bus(N0_BUS, n0[0], n0[-1])
    d.m2_bus(NODE_BUS, lf_n.contacts[-1], c[centre_column - 1])
    d.m2_bus(NODE_BUS, c[centre_column + 1], mirror(lf_n.contacts[-1]))

    # precharge: VDD columns to the rail, drains down to the node buses
    pc = precharge.contacts
    for x in pc[0::2]:
        d.stub(x, tp.PMOS_TOP - 0.1, tp.SITE_HEIGHT)
    drain_y = high_via(precharge)
    for x in (pc[1], pc[3]):
        d.via(x, drain_y)
        d.m2_line(x, NODE_BUS, drain_y)

    # STACK GATES, the four middle footer columns running on into the precharge pair
    for x, net in zip(gates, stack_gates):
        d.gate_pad(x, STACK["l"], levels[net], n_top)
    for x in gates[centre_column - 2:centre_column + 2]:
        d.rect("GatPoly", x - STACK["l"] / 2, n_top, x + STACK["l"] / 2,
               precharge.devices[0].y - ENDCAP)

    # DATA AND V BUSES, across both latches alike
    for net in ("A_T", "A_F", "B_T", "B_F"):
        input_pin(d, net, pins[net], levels[net])
        d.bus(levels[net], pins[net], far_right - END / 2, width=LINE)
    d.bus(levels["V"], v_out, far_right - END / 2, width=LINE)
    return top


def mirrored(chain_, mirror):
    """Column and gate positions of a chain mirrored about the stack axis."""
    return SimpleNamespace(kind=chain_.kind, devices=chain_.devices,
                           contacts=[mirror(x) for x in chain_.contacts],
                           gates=[(mirror(g), dev) for g, dev in chain_.gates])


def low_via(chain_):
    """Via height on an nmos drain column, clear of the levels."""
    return tp.NMOS_BOTTOM + min(d.finger for d in chain_.devices) / 2


def high_via(chain_):
    """Via height on a pmos drain column."""
    return tp.PMOS_TOP - min(d.finger for d in chain_.devices) / 2


def column_riser(d, x, y_column, y_level, chain_):
    """Metal2 from a via on a drain column down or up to a via on a level; returns x."""
    drain_via(d, x, y_column, chain_)
    d.via(x, y_level, m1="x")
    d.m2_line(x, y_column, y_level)
    return x


def drain_via(d, x, y, chain_):
    """Via on a device column, its Metal1 grown to M1.d where the Activ is short."""
    d.via(x, y)
    height = min(dev.finger for dev in chain_.devices)
    if height < GROW:
        if chain_.kind == "nmos":
            d.stub(x, tp.NMOS_BOTTOM, tp.NMOS_BOTTOM + GROW, width=0.21)
        else:
            d.stub(x, tp.PMOS_TOP - GROW, tp.PMOS_TOP, width=0.21)


def joined_drains(d, x, nmos, pmos_columns, pmos):
    """nmos drain at x to pmos drains: a riser at x and a Metal2 strap along the top."""
    low, high = low_via(nmos), high_via(pmos)
    drain_via(d, x, low, nmos)
    for column in pmos_columns:
        drain_via(d, column, high, pmos)
    if abs(pmos_columns[0] - x) > 1e-6:
        raise RuntimeError(f"drain riser at {x:.3f} does not meet a pmos drain")
    d.m2_line(x, low, high)
    if len(pmos_columns) > 1:
        d.m2_line(pmos_columns[-1], high, TOP_STRAP)
        d.m2_line(x, high, TOP_STRAP)
        d.m2_bus(TOP_STRAP, x, pmos_columns[-1])
    return low, high


def supply(d, nmos, n_columns, pmos, p_columns):
    for k in n_columns:
        d.stub(nmos.contacts[k], 0, tp.NMOS_BOTTOM + 0.1)
    for k in p_columns:
        d.stub(pmos.contacts[k], tp.PMOS_TOP - 0.1, tp.SITE_HEIGHT)


def validity_pads(d, nmos, levels):
    """A_V and B_V pads on the first two gates of a NAND2 whose poly runs on to its pmos."""
    top = nmos.devices[0].top
    d.gate_pad(nmos.gates[0][0], 0.13, levels["A_V"], top)
    d.gate_pad(nmos.gates[1][0], 0.13, levels["B_V"], top)


def input_pin(d, net, x, y):
    d.via(x, y, m1="x", m2="y")
    d.rect("Metal2", x - M2_WIDTH / 2, y - 0.42, x + M2_WIDTH / 2, y + 0.42)
    d.pin(net, x, y - 0.42, y + 0.42)


def latch_side(d, n, p, out):
    """Straps, node and output wiring of one latch side.

    nmos columns [VSS, out, VSS], pmos [VDD, out, VDD] and the keeper [VDD, node].
    """
    for x in (n.contacts[0], n.contacts[2]):
        d.stub(x, 0, tp.NMOS_BOTTOM + 0.1)
    for x in (p.contacts[0], p.contacts[2], p.contacts[3]):
        d.stub(x, tp.PMOS_TOP - 0.1, tp.SITE_HEIGHT)

    # output: nmos and pmos drains on one Metal2 riser, which is the pin
    x_out = n.contacts[1]
    low = tp.NMOS_BOTTOM + LATCH["wn"] / LATCH["fingers"] / 2
    high = tp.PMOS_TOP - LATCH["wp"] / LATCH["fingers_p"] / 2
    drain_via(d, x_out, low, n)
    drain_via(d, x_out, high, p)
    d.m2_line(x_out, low, high)
    d.pin(out, x_out, low - VIA_REACH, high + VIA_REACH)

    # node: the two forward gates joined in poly above the nmos, contacted over the
    # outer VSS column and taken to the node bus
    g0, g1 = n.gates[0][0], n.gates[1][0]
    outer = n.contacts[2]
    half = 0.15
    d.rect("GatPoly", min(g0, g1, outer) - 0.065, GATE_STRAP - half,
           max(g0, g1, outer) + 0.065, GATE_STRAP + half)
    d.gate_pad(outer, 0.13, GATE_STRAP, GATE_STRAP)
    d.via(outer, GATE_STRAP, m1="x", m2="x")
    d.rect("Metal1", outer - 0.135, GATE_STRAP - 0.105, outer + 0.135, GATE_STRAP + 0.235)

    # keeper: drain down to the node bus, gate to the output riser on Metal2
    drain = p.contacts[4]
    keeper_gate, keeper = p.gates[-1]
    d.via(drain, high_via_keeper())
    d.stub(drain, tp.PMOS_TOP - GROW, tp.PMOS_TOP, width=0.21)
    d.m2_line(drain, NODE_BUS, high_via_keeper())
    d.gate_pad(keeper_gate, keeper.l, KEEPER_PAD, keeper.y - ENDCAP)
    d.via(keeper_gate, KEEPER_PAD, m1="x", m2="y")
    d.rect("Metal1", keeper_gate - 0.115, KEEPER_PAD - 0.33, keeper_gate + 0.115, KEEPER_PAD + 0.105)
    d.m2_bus(KEEPER_PAD, x_out, keeper_gate)


def high_via_keeper():
    return tp.PMOS_TOP - LATCH["keeper_wp"] / 2
