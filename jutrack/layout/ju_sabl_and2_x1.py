import math

from jutrack import template as tp
from jutrack.layout.draw import BUS, CONT, M2_WIDTH, POLY_PAD, VIA, Draw, new_cell
from jutrack.pcells.chain import END, PITCH, chain
from jutrack.pcells.devices import place
from jutrack.pcells.network import network_chains
from jutrack.pcells.precharge import precharge_chain

NAME = "JU_SABL_AND2_X1"
R = tp.RULES

# SIZES, as in cells/JU_SABL_AND2_X1.spice
L = 0.13
NETWORK = {"w": 1.00, "l": L, "footer_w": 2.00, "footer_fingers": 2}
PRECHARGE = {"w": 1.00, "l": L, "fingers": 1}
CROSS_P = 0.50
ALWAYS_ON = 0.30
OUT_N = 0.74
OUT_P = 1.12
KEEPER = (0.15, 1.00)
RESET = (0.15, L)

MARGIN = R["Act.b"] / 2
GRID = 0.005

# METAL2 LANES over the nmos strips, one pitch apart below the cross lanes. Each sense
# node leaves its own column on the lower cross lane and reaches the far gate on the
# upper one, and the two swap lanes at the centre line. n0 and CLK under the lower lane
# then see n1 over one half and n2 over the other.
LOWER_CROSS = 1.80
LANE_PITCH = M2_WIDTH + R["M2.b"]
UPPER_CROSS = LOWER_CROSS + LANE_PITCH
N0_LANE = LOWER_CROSS - LANE_PITCH
X1_LANE = LOWER_CROSS - 2 * LANE_PITCH    # x1 left of the footer's d1 column, d2 right of it
D1_LANE = LOWER_CROSS - 3 * LANE_PITCH

# INTER-ROW LEVELS, centres of the Metal1 lines and Metal2 lanes
CLK_LEVEL = LOWER_CROSS            # footer's poly bar, between the twist's vias
B_LEVEL = 2.70
A_LEVEL = 3.12
A_F_PLATE_LEFT = 0.20
A_F_PLATE_TOP = 3.40
A_F_STRIP = UPPER_CROSS + M2_WIDTH / 2 + R["M2.b"]    # bottom of the plate's lower strip
INVERTER_LEVEL = 2.65              # sense node to its output inverter's gate
ALWAYS_ON_PAD = 1.70
X1_JOG = 2.28                      # x1 riser, under the CLK pin's via
X1_UPPER = 2.62                    # Metal2, x1 to the reset block
CLK_LANE = 3.10                    # Metal2, CLK pin to the reset block
RESET_CLK = CLK_LANE               # reset gates' poly bar, its contact under the CLK via

# PMOS ROW
LINK_LANE = 3.85                   # Metal2, sense node to its precharge column
KEEPER_PAD = 3.90                  # keeper gate contact, under the keeper

# PINS: the inputs start one space above the cross lanes. The output pins are their
# lanes with a stub upwards on their tracks, which leaves the B pair free to run on
# under the output lane. A B pin then has three Metal3 tracks, so b_t and b_f can take
# different ones. With S stacked over B, each B pin had one, shared with its partner.
PIN_BOTTOM = UPPER_CROSS + M2_WIDTH / 2 + R["M2.b"]
PIN_TOP = PIN_BOTTOM + tp.M2_PIN_LENGTH
B_PIN_TOP = PIN_BOTTOM + 3 * tp.M1_TRACK_PITCH
S_LANE = 4.35
S_PIN_TOP = tp.SITE_HEIGHT - R["M2.b"]

LINE = R["M1.a"]
MIN_LINE = math.ceil(R["M1.d"] / BUS / GRID) * GRID      # a via-wide Metal1 line of M1.d
M1_CLEAR = CONT / 2 + R["M1.b"] + CONT / 2     # contact centre from a parallel column
VIA_M1 = VIA / 2 + R["V1.c1"]                 # via centre to its Metal1 end
VIA_M2 = VIA / 2 + R["M2.c1"]                 # via centre to its Metal2 end


def build(layout):
    # PLACEMENT, tried at x = 0 and then moved so that the footer's VSS column, the sense
    # amplifier's centre line, falls half way between two Metal2 tracks. S_F and S_T
    # then sit on the tracks either side of it.
    single = END + PITCH + L
    left, centre, right = network_chains(**NETWORK)
    first = left.x - R["Act.b"] - single
    axis = centre.contacts[2] - first + MARGIN
    pitch = tp.M2_TRACK_PITCH
    axis = math.ceil(round(axis / pitch, 6)) * pitch
    left, centre, right = network_chains(x=axis - centre.contacts[2], **NETWORK)

    def mirror(x):
        return 2 * axis - x

    x_out = left.x - R["Act.b"] - single
    out_n = [chain("nmos", x_out, tp.NMOS_BOTTOM, [(OUT_N, L, 1)]),
             chain("nmos", mirror(x_out) - single, tp.NMOS_BOTTOM, [(OUT_N, L, 1)])]
    out_p = [chain("pmos", x_out, tp.PMOS_TOP, [(OUT_P, L, 1)]),
             chain("pmos", mirror(x_out) - single, tp.PMOS_TOP, [(OUT_P, L, 1)])]
    precharge = precharge_chain(x=0.0, **PRECHARGE)
    precharge = precharge_chain(x=axis - precharge.contacts[1], **PRECHARGE)

    # The keepers share the precharge pair's outer columns, where their top contact
    # meets the pair's. Their VDD pads sit over the cross-coupled pmos, which move down
    # by Act.b under them.
    keeper = chain("pmos", 0.0, tp.PMOS_TOP, [(*KEEPER, 1)])
    keeper_x = precharge.contacts[0] + END / 2 - keeper.right
    keepers = [chain("pmos", keeper_x, tp.PMOS_TOP, [(*KEEPER, 1)]),
               chain("pmos", precharge.contacts[2] - END / 2, tp.PMOS_TOP, [(*KEEPER, 1)])]
    cross_top = keepers[0].devices[0].y - R["Act.b"]
    cross_p = [chain("pmos", left.x, cross_top, [(CROSS_P, L, 1)]),
               chain("pmos", mirror(left.x) - single, cross_top, [(CROSS_P, L, 1)])]

    # RESET BLOCK at the right side, over the always-on device: x1 | VDD | n0 above
    # d1 | VDD | d2, their CLK gates joined in poly. CLK drops one Metal2 space left of
    # the first column, which carries the x1 riser. The block sits one site further out
    # than it must. This halves what S_T picks up from its wires, which S_F, at the
    # cell's other side, does not see.
    s_columns = [out_n[0].contacts[0], out_n[1].contacts[1]]
    drop_clear = M2_WIDTH + R["M2.b"]
    pair = [(*RESET, 1), (*RESET, 1)]
    length = chain("pmos", 0.0, tp.PMOS_TOP, pair).right
    first_column = s_columns[1] + CONT / 2 + R["M1.b"] + BUS / 2 + drop_clear
    sites = math.ceil(round((first_column - END / 2 + length + MARGIN) / tp.SITE_WIDTH, 6)) + 1
    reset_x = tp.cell_width(sites) - MARGIN - length
    clk_drop = reset_x + END / 2 - drop_clear

    # The kit's pSD around the two tiers must meet, or the gap is a notch at the cell's side.
    upper = chain("pmos", reset_x, tp.PMOS_TOP, pair)
    lower_top = upper.devices[0].y - 2 * (R["pSD.i"] - (END - RESET[0]) / 2)
    resets = [upper, chain("pmos", reset_x, lower_top, pair)]
    always_on = chain("nmos", reset_x, tp.NMOS_BOTTOM, [(ALWAYS_ON, L, 1)])

    top = new_cell(layout, NAME, sites)
    d = Draw(top)

    # DEVICES
    d.instance("network", NETWORK, left.x)
    d.instance("precharge", PRECHARGE, precharge.x)
    for strip in out_n + out_p + cross_p + keepers + resets + [always_on]:
        place(top, strip)

    # COLUMNS AND GATES by net, false side first
    n_top = tp.NMOS_BOTTOM + NETWORK["w"]
    n1, d1_left, x1_left = left.contacts
    x1_centre, n0_left, vss, n0_right, d1_centre = centre.contacts
    x1_right, d2, n2 = right.contacts
    b_t, clk_f, clk_t, b_f = [g for g, _ in centre.gates]
    cross_gate = [left.gates[0][0], right.gates[1][0]]        # n2 into MCN1, n1 into MCN2
    a_f, a_t = left.gates[1][0], right.gates[0][0]
    sense = [n1, n2]
    tracks = [axis - pitch / 2, axis + pitch / 2]
    clk_pin = axis + 2.5 * pitch

    # STRAIGHT GATES from the nmos to the pmos row
    for n, p in zip(out_n + [left, right], out_p + cross_p):
        tops = {round(g, 3): dev.top for g, dev in n.gates}
        for g, dev in p.gates:
            if round(g, 3) in tops:
                d.rect("GatPoly", g - L / 2, tops[round(g, 3)], g + L / 2, dev.y)
    for g in (clk_f, clk_t):
        d.rect("GatPoly", g - L / 2, n_top, g + L / 2, precharge.devices[0].y)

    # SUPPLY
    for x in (out_n[0].contacts[1], vss, out_n[1].contacts[0]):
        d.stub(x, tp.VSS_Y, tp.NMOS_BOTTOM + 0.1)
    for x in (out_p[0].contacts[1], keepers[0].contacts[0], precharge.contacts[1],
              keepers[1].contacts[1], out_p[1].contacts[0]):
        d.stub(x, tp.PMOS_TOP - 0.1, tp.SITE_HEIGHT)

    # cross-coupled pmos up to the keepers' VDD pads
    for side in (0, 1):
        x_cross = cross_p[side].contacts[1 - side]
        x_keeper = keepers[side].contacts[side]
        low = cross_top - CROSS_P / 2
        high = keepers[side].devices[0].y + END / 2
        d.rect("Metal1", min(x_cross, x_keeper) - CONT / 2, low,
               max(x_cross, x_keeper) + CONT / 2, high)

    # OUTPUTS: drain columns joined in Metal1, then a Metal2 lane over the pmos row to
    # the pin beside the centre line
    out_top = tp.NMOS_BOTTOM + OUT_N
    for side, (net, x) in enumerate(zip(("S_F", "S_T"), s_columns)):
        d.stub(x, out_top, out_p[side].devices[0].y)
        d.via(x, S_LANE, m1="y", m2="x")
        d.m2_bus(S_LANE, x, tracks[side])
        d.m2_line(tracks[side], S_LANE - M2_WIDTH / 2, S_PIN_TOP)
        d.pin(net, tracks[side], S_LANE - M2_WIDTH / 2, S_PIN_TOP)

    # KEEPER GATES, contacted under the keeper and up to the output lane
    for side in (0, 1):
        g, dev = keepers[side].gates[0]
        d.rect("GatPoly", g - POLY_PAD / 2, KEEPER_PAD - POLY_PAD / 2, g + POLY_PAD / 2, dev.bottom)
        d.square("Cont", g, KEEPER_PAD, CONT)
        d.stub(g, KEEPER_PAD - CONT / 2 - R["M1.c1"], S_LANE)
        d.via(g, S_LANE, m1="y", m2="x")

    # SENSE NODES n1 and n2
    far_via = [0.0, 0.0]        # upper-lane vias at MCN1 and MCN2
    for side, x in enumerate(sense):
        other = 1 - side
        inward = 1 if side == 0 else -1
        d.stub(x, n_top, cross_p[side].devices[0].y)

        # precharge drain, on Metal2 over the cross-coupled pmos to a via a space
        # inside the S track
        pc = precharge.contacts[2 * side]
        link = tracks[side] - inward * (M2_WIDTH + R["M2.b"])
        d.via(x, LINK_LANE, m1="y", m2="x")
        d.via(link, LINK_LANE, m1="x", m2="y")
        d.rect("Metal1", min(link, pc), LINK_LANE - BUS / 2, max(link, pc), LINK_LANE + BUS / 2)
        d.m2_bus(LINK_LANE, x, link)

        # output inverter gate, contacted clear of its drain column
        gate = out_n[side].gates[0][0]
        pad = s_columns[side] + inward * M1_CLEAR
        contact(d, pad, INVERTER_LEVEL, gate)
        end = pad - inward * CONT / 2
        d.rect("Metal1", min(end, x), INVERTER_LEVEL - LINE / 2,
               max(end, x), INVERTER_LEVEL + LINE / 2)

        # cross-coupling: the lower lane from the own column, the upper lane to the far
        # side's cross-coupled gate, contacted clear of that side's sense column. The
        # contact takes its Metal1 area upwards, because a stub towards the centre would
        # come within M1.b of the x1 riser.
        far = sense[other] + inward * -M1_CLEAR
        far_via[other] = far + inward * (CONT / 2 - VIA / 2 - R["V1.c1"])
        contact(d, far, UPPER_CROSS, cross_gate[other])
        d.via(x, LOWER_CROSS, m1="y", m2="x")
        d.via(far_via[other], UPPER_CROSS, m1="x", m2="x")
        bottom = UPPER_CROSS - CONT / 2 - R["M1.c1"]
        d.stub(far, bottom, bottom + math.ceil(R["M1.d"] / CONT / GRID) * GRID)

    # TWIST at the centre line: n2 steps down on Metal2, n1 steps up under it on Metal1
    step = M2_WIDTH / 2 + R["M2.b"] + VIA_M2
    n1_down, n1_up = axis - step, axis + step
    d.m2_bus(UPPER_CROSS, far_via[0], axis)
    d.m2_line(axis, LOWER_CROSS, UPPER_CROSS)
    d.m2_bus(LOWER_CROSS, axis, n2)
    d.m2_bus(LOWER_CROSS, n1, n1_down)
    d.via(n1_down, LOWER_CROSS, m1="x", m2="x")
    d.rect("Metal1", n1_down - BUS / 2, LOWER_CROSS, n1_down + BUS / 2, UPPER_CROSS)
    d.rect("Metal1", n1_down - BUS / 2, UPPER_CROSS - BUS / 2, n1_up + BUS / 2, UPPER_CROSS + BUS / 2)
    d.via(n1_up, UPPER_CROSS, m1="x", m2="x")
    d.m2_bus(UPPER_CROSS, n1_up, far_via[1])

    # NETWORK NODES: d1, x1 and n0 cross the footer on Metal2, d1 and d2 run on to the
    # always-on device and the reset block
    columns = {"d1": [d1_left, d1_centre, always_on.contacts[0]],
               "x1": [x1_left, x1_centre, x1_right],
               "d2": [d2, always_on.contacts[1], resets[1].contacts[2]],
               "n0": [n0_left, n0_right]}
    lanes = {"d1": D1_LANE, "x1": X1_LANE, "d2": X1_LANE, "n0": N0_LANE}
    for net, xs in columns.items():
        for x in xs:
            # n0's vias take their Metal1 endcaps sideways, clear of n1's via at the twist
            node_via(d, x, lanes[net], always_on, m1="x" if net == "n0" else "y")
        d.m2_bus(lanes[net], xs[0], xs[-1])
    d.m2_bus(N0_LANE, n0_right, resets[0].contacts[2])

    # n0 runs on to the reset block under n2's half of the lower lane. An equal length
    # of n0 under n1's half keeps the two couplings the same.
    d.m2_bus(N0_LANE, 2 * axis - n2, n0_left)

    # x1 rises on its last column past the CLK pin's via and goes on at X1_UPPER
    riser = max(x1_right, clk_pin + LINE / 2 + R["M1.b"] + CONT / 2)
    x1_via = clk_pin + M2_WIDTH / 2 + R["M2.b"] + VIA_M2
    d.rect("Metal1", x1_right - CONT / 2, n_top - 0.1, riser + CONT / 2, n_top + 0.1)
    d.stub(riser, n_top, X1_JOG + LINE / 2)
    d.rect("Metal1", riser - CONT / 2, X1_JOG - LINE / 2, x1_via + BUS / 2, X1_JOG + LINE / 2)
    d.rect("Metal1", x1_via - BUS / 2, X1_JOG - LINE / 2, x1_via + BUS / 2, X1_UPPER)
    d.via(x1_via, X1_UPPER, m1="y", m2="x")
    d.m2_bus(X1_UPPER, x1_via, resets[0].contacts[0])

    # RESET BLOCK
    upper, lower = resets
    pad_y = upper.devices[0].y + END / 2
    for x, low in ((upper.contacts[0], X1_UPPER), (upper.contacts[2], N0_LANE)):
        d.via(x, pad_y, m1="y", m2="y")
        d.rect("Metal1", x - BUS / 2, pad_y + VIA_M1 - MIN_LINE, x + BUS / 2, pad_y + VIA_M1)
        d.m2_line(x, low, pad_y)
    lower_pad = lower.devices[0].y + END / 2
    d.stub(lower.contacts[0], D1_LANE, lower_pad)
    d.stub(lower.contacts[2], X1_LANE, lower_pad)
    for g, dev in upper.gates:
        d.rect("GatPoly", g - L / 2, RESET_CLK, g + L / 2, dev.bottom)
    bar = POLY_PAD / 2
    d.rect("GatPoly", clk_drop - bar, RESET_CLK - bar, upper.gates[-1][0] + L / 2, RESET_CLK + bar)
    d.square("Cont", clk_drop, RESET_CLK, CONT)
    d.via(clk_drop, CLK_LANE, m1="y", m2="y")
    d.rect("Metal1", clk_drop - BUS / 2, CLK_LANE + VIA_M1 - MIN_LINE, clk_drop + BUS / 2, CLK_LANE + VIA_M1)
    d.m2_bus(CLK_LANE, clk_pin, clk_drop)

    # ALWAYS-ON GATE to the reset block's VDD column, which runs on to the rail
    vdd = upper.contacts[1]
    g_on, dev = always_on.gates[0]
    d.rect("GatPoly", g_on - L / 2, dev.top, g_on + L / 2, ALWAYS_ON_PAD + bar)
    d.rect("GatPoly", g_on - L / 2, ALWAYS_ON_PAD - bar, vdd + bar, ALWAYS_ON_PAD + bar)
    d.square("Cont", vdd, ALWAYS_ON_PAD, CONT)
    d.stub(vdd, ALWAYS_ON_PAD - CONT / 2 - R["M1.c1"], tp.SITE_HEIGHT)

    # CLK: both precharge gates joined in poly between the twist's vias, out to the pin
    # right of the B pair
    d.rect("GatPoly", clk_f - L / 2, CLK_LEVEL - (CONT / 2 + R["Cnt.d"]),
           clk_t + L / 2, CLK_LEVEL + (CONT / 2 + R["Cnt.d"]))
    d.square("Cont", axis, CLK_LEVEL, CONT)
    d.rect("Metal1", axis - CONT / 2 - R["M1.c1"], CLK_LEVEL - LINE / 2,
           clk_pin + LINE / 2, CLK_LEVEL + LINE / 2)
    d.stub(clk_pin, CLK_LEVEL, B_LEVEL)
    input_pin(d, "CLK", clk_pin, B_LEVEL)

    # B PAIR on the tracks either side of the centre line
    for net, gate, track in (("B_T", b_t, axis - pitch / 2), ("B_F", b_f, axis + pitch / 2)):
        d.gate_pad(gate, L, B_LEVEL, n_top)
        level_line(d, B_LEVEL, gate, track, tall=True)
        input_pin(d, net, track, B_LEVEL, top=B_PIN_TOP)

    # A PAIR on the two tracks left of the B pair. A_T crosses the centre to reach its
    # pin, so A_F's line runs on past its gate to the n1 column to share the difference.
    a_f_pin = axis - 2.5 * pitch
    a_t_pin = axis - 1.5 * pitch
    for net, gate, track in (("A_F", a_f, a_f_pin), ("A_T", a_t, a_t_pin)):
        d.gate_pad(gate, L, A_LEVEL, n_top)
        level_line(d, A_LEVEL, gate, track)
        input_pin(d, net, track, A_LEVEL)
    a_f_end = n1 + CONT / 2 + R["M1.b"]
    d.rect("Metal1", a_f_end, A_LEVEL - BUS / 2, a_f, A_LEVEL + BUS / 2)

    # A_F BALANCE: a Metal2 plate and a strip over the false side, joined to its own pin.
    # They bring A_F's wiring up to A_T's. The strip sits over n2's half of the upper
    # lane and the plate under n1's link, so both sense nodes take part of the load. The
    # plate is part of the pin's Metal2, so the LEF gives it as pin and not as an
    # obstruction beside the pin, which left the router no via onto A_F.
    right = a_f_pin - M2_WIDTH - R["M2.b"]
    d.via(right - VIA_M2 + M2_WIDTH / 2, A_LEVEL, m1="x", m2="x")
    d.rect("Metal2", A_F_PLATE_LEFT, A_LEVEL - M2_WIDTH / 2, right + M2_WIDTH / 2,
           A_F_PLATE_TOP)
    d.rect("Metal2", right, A_LEVEL - M2_WIDTH / 2, a_f_pin, A_LEVEL + M2_WIDTH / 2)
    d.rect("Metal2", A_F_PLATE_LEFT, A_F_STRIP, A_F_PLATE_LEFT + M2_WIDTH, A_LEVEL)
    d.rect("Metal2", A_F_PLATE_LEFT, A_F_STRIP, right + M2_WIDTH / 2, A_F_STRIP + M2_WIDTH)
    return top


def contact(d, x, y, gate):
    """Poly pad at (x, y) joined to a vertical gate at gate, with a Cont and its Metal1."""
    half = CONT / 2 + R["Cnt.d"]
    d.rect("GatPoly", min(x - half, gate - L / 2), y - half, max(x + half, gate + L / 2), y + half)
    d.square("Cont", x, y, CONT)
    d.rect("Metal1", x - CONT / 2, y - CONT / 2 - R["M1.c1"], x + CONT / 2, y + CONT / 2 + R["M1.c1"])


def level_line(d, y, gate, track, tall=False):
    """Metal1 from a gate contact at level y to the via of a pin track. A tall contact
    cover takes its endcaps above and below, which keeps the line's end short."""
    reach = VIA / 2 + R["V1.c1"]
    cover = CONT / 2 if tall else CONT / 2 + R["M1.c1"]
    x1 = min(gate - cover, track - reach)
    x2 = max(gate + cover, track + reach)
    if x2 - x1 < MIN_LINE:
        if gate < track:
            x1 = x2 - MIN_LINE
        else:
            x2 = x1 + MIN_LINE
    d.rect("Metal1", x1, y - BUS / 2, x2, y + BUS / 2)
    if tall:
        d.rect("Metal1", gate - CONT / 2, y - CONT / 2 - R["M1.c1"], gate + CONT / 2, y + CONT / 2 + R["M1.c1"])


def input_pin(d, net, x, y, top=PIN_TOP):
    d.via(x, y, m1="x", m2="y")
    d.m2_line(x, PIN_BOTTOM, top)
    d.pin(net, x, PIN_BOTTOM, top)


def node_via(d, x, y, always_on, m1="y"):
    """Via on an nmos column; the always-on device's short columns grow up to it."""
    d.via(x, y, m1=m1, m2="x")
    if any(abs(x - c) < 1e-6 for c in always_on.contacts):
        d.stub(x, tp.NMOS_BOTTOM, max(y, tp.NMOS_BOTTOM + MIN_LINE), width=BUS)
