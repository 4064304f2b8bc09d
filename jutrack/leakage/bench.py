"""Leakage bench: the gate under test between drivers and a load of its own style.

After Section IV.A of the STTL paper: the inputs come through gates of the cell's own style
and the outputs drive one, all on a supply of their own, so that only the gate under test is
measured and its edges and their order are those of a chain. One ngspice session for each
cell walks through every cycle of figures.schedule() and prints the energy of each cycle
and writes the gate's VDD current on a fixed grid.
"""
from pathlib import Path

from jutrack import spice
from jutrack.leakage.figures import FigureError, schedule

PERIOD = 3e-9               # one cycle: evaluation and the precharge after it
EDGE = 20e-12               # ideal source ramp, 0 to 100 %, as the paper's 20 ps slew
DATA = 0.1e-9               # driver's data rail rises
VALID = 0.4e-9              # driver's validity input rises
FALL = 1.6e-9               # driver's validity input falls; its data rail 0.2 ns later
DATA_FALL = 0.2e-9
STAGGER = 0.2e-9            # the second input's driver runs this much after the first's
GRID = 10e-12               # step of the saved current trace
CLOCK_R = 1e3               # SABL clock net, about 30 ps into the three helper gates
CLOCK_METER = "vclk_gut"
MAX_STEP = 10e-12
TRACE = "trace.txt"

TRIPLE = {"bsttl_nand2": "JU_BSTTL_NAND2_X1", "sttl_nand2": "JU_STTL_NAND2_X1"}
SABL = {"sabl_and2": "JU_SABL_AND2_X1"}
KIT_AND, KIT_OR = "sg13g2_and2_1", "sg13g2_or2_1"
STYLES = {**{tag: "triple" for tag in TRIPLE}, **{tag: "sabl" for tag in SABL},
          "wddl_and2": "wddl", "kit_and2": "cmos"}
OWN = {**TRIPLE, **SABL}


def instance(name, ports, nodes, cell):
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise spice.SpiceError(f"{cell}: no bench node for port {', '.join(missing)}")
    return f"{name} {' '.join(nodes[p] for p in ports)} {cell}"


class Sources:
    """PWL points of the ideal sources, built cycle by cycle."""

    def __init__(self):
        self.points = {}

    def add(self, node, start, level, vdd):
        pts = self.points.setdefault(node, [(0.0, 0.0)])
        now = pts[-1][1]
        target = level * vdd
        if target != now:
            pts += [(start, now), (start + EDGE, target)]

    def lines(self):
        return [f"v{node} {node} 0 pwl({' '.join(f'{t:.6g} {v:.6g}' for t, v in pts)})"
                for node, pts in self.points.items()]


def offsets(first):
    return {"a": 0.0, "b": STAGGER} if first == "A" else {"a": STAGGER, "b": 0.0}


def triple_deck(cell, ports, cycles, vdd):
    """Triple-track: each input comes from a copy of the cell with B at 1, which inverts A,
    so the copy's A_F carries the value; the outputs drive a copy's A inputs."""
    held = {"B_T": "vdd_aux", "B_F": "0", "B_V": "vdd_aux", "VDD": "vdd_aux", "VSS": "0"}
    lines = [instance("xgut", ports, {"A_T": "a_t", "A_F": "a_f", "A_V": "a_v", "B_T": "b_t", "B_F": "b_f",
                                      "B_V": "b_v", "S_T": "s_t", "S_F": "s_f", "S_V": "s_v",
                                      "VDD": "vdd_dut", "VSS": "0"}, cell)]
    for x in ("a", "b"):
        lines.append(instance(f"xdrv_{x}", ports, {**held, "A_T": f"{x}_in_t", "A_F": f"{x}_in_f",
                                                   "A_V": f"{x}_in_v", "S_T": f"{x}_t", "S_F": f"{x}_f",
                                                   "S_V": f"{x}_v"}, cell))
    lines.append(instance("xload", ports, {**held, "A_T": "s_t", "A_F": "s_f", "A_V": "s_v",
                                           "S_T": "l_t", "S_F": "l_f", "S_V": "l_v"}, cell))
    src = Sources()
    for k, (cls, first) in enumerate(cycles):
        start = k * PERIOD
        for x, value in zip(("a", "b"), cls):
            o = start + offsets(first)[x]
            rail = f"{x}_in_f" if value == "1" else f"{x}_in_t"      # the copy inverts
            src.add(rail, o + DATA, 1, vdd)
            src.add(f"{x}_in_v", o + VALID, 1, vdd)
            src.add(f"{x}_in_v", o + FALL, 0, vdd)
            src.add(rail, o + FALL + DATA_FALL, 0, vdd)
    return lines + src.lines()


def sabl_deck(cell, ports, cycles, vdd):
    """SABL: one CLK for every gate. Each input comes from a copy of the cell with B at 1,
    which passes A, and the outputs drive a copy's A inputs. CLK rises before the drivers'
    inputs, so each driver evaluates when its input arrives, as in a chain, and every gate
    precharges when CLK falls. The clock's own charge comes from its source, through
    CLOCK_R, because an ideal edge on the gut's CLK steps its supply current, which the
    trace's grid reads a grid step long."""
    held = {"B_T": "vdd_aux", "B_F": "0", "CLK": "clk", "VDD": "vdd_aux", "VSS": "0"}
    lines = [instance("xgut", ports, {"A_T": "a_t", "A_F": "a_f", "B_T": "b_t", "B_F": "b_f", "CLK": "clk_gut",
                                      "S_T": "s_t", "S_F": "s_f", "VDD": "vdd_dut", "VSS": "0"}, cell)]
    for x in ("a", "b"):
        lines.append(instance(f"xdrv_{x}", ports, {**held, "A_T": f"{x}_in_t", "A_F": f"{x}_in_f",
                                                   "S_T": f"{x}_t", "S_F": f"{x}_f"}, cell))
    lines.append(instance("xload", ports, {**held, "A_T": "s_t", "A_F": "s_f", "S_T": "l_t", "S_F": "l_f"}, cell))
    lines.append(f"rclk clk_in clk {CLOCK_R:g}")
    # the gut's CLK on a branch of its own, whose current gives the energy that its CLK pin draws
    lines += [f"rclk_gut clk_in clk_branch {CLOCK_R:g}", f"{CLOCK_METER} clk_branch clk_gut 0"]
    src = Sources()
    for k, (cls, first) in enumerate(cycles):
        start = k * PERIOD
        src.add("clk_in", start + DATA, 1, vdd)
        src.add("clk_in", start + FALL, 0, vdd)
        for x, value in zip(("a", "b"), cls):
            o = start + offsets(first)[x]
            rail = f"{x}_in_t" if value == "1" else f"{x}_in_f"
            src.add(rail, o + VALID, 1, vdd)
            src.add(rail, o + FALL + DATA_FALL, 0, vdd)
    return lines + src.lines()


def wddl_deck(ports, cycles, vdd):
    """WDDL: AND2 on the true rails, OR2 on the false rails, precharged to 0; each input
    comes from such a pair with its other input at 1, and the outputs drive one."""
    and_ports, or_ports = ports
    lines = [instance("xgut_and", and_ports, {"A": "a_t", "B": "b_t", "X": "s_t", "VDD": "vdd_dut", "VSS": "0"}, KIT_AND),
             instance("xgut_or", or_ports, {"A": "a_f", "B": "b_f", "X": "s_f", "VDD": "vdd_dut", "VSS": "0"}, KIT_OR)]
    for x, a, b in (("a", "a_t", "a_f"), ("b", "b_t", "b_f"), ("l", "l_t", "l_f")):
        in_t, in_f = ("s_t", "s_f") if x == "l" else (f"{x}_in_t", f"{x}_in_f")
        lines.append(instance(f"xdrv_{x}_and", and_ports, {"A": in_t, "B": "vdd_aux", "X": a,
                                                          "VDD": "vdd_aux", "VSS": "0"}, KIT_AND))
        lines.append(instance(f"xdrv_{x}_or", or_ports, {"A": in_f, "B": "0", "X": b,
                                                        "VDD": "vdd_aux", "VSS": "0"}, KIT_OR))
    src = Sources()
    for k, (cls, first) in enumerate(cycles):
        start = k * PERIOD
        for x, value in zip(("a", "b"), cls):
            o = start + offsets(first)[x]
            rail = f"{x}_in_t" if value == "1" else f"{x}_in_f"
            src.add(rail, o + DATA, 1, vdd)
            src.add(rail, o + FALL + DATA_FALL, 0, vdd)
    return lines + src.lines()


def cmos_deck(ports, cycles, vdd):
    """The kit's AND2: each input from an AND2 with its other input at 1, the output into one;
    an event is the move from the previous input value to the class's."""
    lines = [instance("xgut", ports, {"A": "a", "B": "b", "X": "s", "VDD": "vdd_dut", "VSS": "0"}, KIT_AND)]
    for x, out in (("a", "a"), ("b", "b"), ("l", "l")):
        lines.append(instance(f"xdrv_{x}", ports, {"A": "s" if x == "l" else f"{x}_in", "B": "vdd_aux",
                                                   "X": out, "VDD": "vdd_aux", "VSS": "0"}, KIT_AND))
    src = Sources()
    for k, (cls, first) in enumerate(cycles):
        start = k * PERIOD
        for x, value in zip(("a", "b"), cls):
            src.add(f"{x}_in", start + offsets(first)[x] + DATA, int(value), vdd)
    for x in ("a", "b"):
        src.points.setdefault(f"{x}_in", [(0.0, 0.0)])
    return lines + src.lines()


def deck(tag, head, vdd, ports):
    """The whole session of one cell; ports: the subckt ports of the cell, or for the WDDL
    pair those of the AND2 and the OR2."""
    cycles, _, _ = schedule()
    stop = len(cycles) * PERIOD
    style = STYLES[tag]
    if style == "triple":
        body = triple_deck(TRIPLE[tag], ports, cycles, vdd)
    elif style == "sabl":
        body = sabl_deck(SABL[tag], ports, cycles, vdd)
    elif style == "wddl":
        body = wddl_deck(ports, cycles, vdd)
    else:
        body = cmos_deck(ports, cycles, vdd)
    lines = [f"* leakage bench, {tag}", head, "vdut vdd_dut 0 {vdd}", "vaux vdd_aux 0 {vdd}", *body,
             f".tran {GRID:g} {stop:g} 0 {MAX_STEP:g}", ".control", "run"]
    for k in range(len(cycles)):
        lines.append(f"meas tran q{k} integ i(vdut) from={k * PERIOD:g} to={(k + 1) * PERIOD:g}")
    # A clock driver on VDD gives the pin's charge at VDD while CLK is high, so the charge
    # up to CLK's fall times VDD is its supply energy for this pin.
    if style == "sabl":
        for k in range(len(cycles)):
            lines.append(f"meas tran c{k} integ i({CLOCK_METER}) from={k * PERIOD:g} to={k * PERIOD + FALL:g}")
    lines += ["linearize i(vdut)", f"wrdata {TRACE} i(vdut)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(cycles)


def read_trace(path, count):
    """Time and VDD current of the gate under test on the fixed grid; count cycles."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no trace {path}")
    times, currents = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            t, i = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise FigureError(f"{path}:{number}: not a time and a current: {line.strip()}") from None
        times.append(t)
        currents.append(i)
    expected = round(count * PERIOD / GRID) + 1
    if len(times) != expected:
        raise FigureError(f"{path}: {len(times)} points, {expected} expected on a {GRID:g} s grid")
    for k in range(1, len(times)):
        if abs(times[k] - times[k - 1] - GRID) > GRID * 1e-3:
            raise FigureError(f"{path}: step {times[k] - times[k - 1]:g} s at point {k}, not {GRID:g}")
    return times, currents


def trace_energies(times, currents, vdd):
    """Energy (fJ) of each cycle from the trace, by the trapezoid rule on the grid."""
    per = round(PERIOD / GRID)
    out = []
    for k in range((len(times) - 1) // per):
        window = currents[k * per:(k + 1) * per + 1]
        charge = sum((window[j] + window[j + 1]) / 2 for j in range(per)) * GRID
        out.append(-vdd * charge * 1e15)
    return out


def per_cycle(found, name, count, scale):
    """Measurement name0, name1, ... of every cycle, times scale."""
    out = []
    for k in range(count):
        values = found.get(f"{name}{k}")
        if not values:
            raise FigureError(f"measurement {name}{k} is missing")
        out.append(scale * values[-1])
    return out


def energies(found, count, vdd):
    """Energy (fJ) that the gate's supply gives in each cycle, from ngspice's integrals."""
    return per_cycle(found, "q", count, -vdd * 1e15)


def clock_energies(found, count, vdd):
    """Energy (fJ) that a clock driver on VDD gives the gut's CLK pin in each cycle."""
    return per_cycle(found, "c", count, vdd * 1e15)


def run(tag, head, vdd, ports, folder, agree=0.01, clock=None):
    """Energy of every cycle of one cell; the trace must give the same within agree of the
    largest cycle's energy (a cycle in which the kit's AND2 does not switch draws little,
    and the 10 ps grid reads its few fJ about 1 % off). A SABL cell's clock energies are
    added to the list clock where one is given."""
    text, count = deck(tag, head, vdd, ports)
    found = spice.run(text, folder, "leakage")
    measured = energies(found, count, vdd)
    traced = trace_energies(*read_trace(Path(folder, TRACE), count), vdd)
    if len(traced) != len(measured):
        raise FigureError(f"{tag}: {len(traced)} cycles on the trace, {len(measured)} measured")
    scale = max(abs(e) for e in measured)
    for k, (a, b) in enumerate(zip(measured, traced)):
        if abs(a - b) > agree * scale:
            raise FigureError(f"{tag}: cycle {k} is {a:.3f} fJ by ngspice and {b:.3f} fJ on the trace")
    if clock is not None:
        clock.extend(clock_energies(found, count, vdd))
    return measured
