from jutrack.char.cells import SLEWS

FAST = 20e-12               # ramp of unmeasured steps, 0 to 100 %
# A 10 ps cap read a 16.5 ps output edge 2 ps too long, because the 20 % and 80 % crossings
# are interpolated between points; 6 ps reads it 0.3 ps too long.
MAX_STEP = 6e-12
LOW, HIGH = 0.2, 0.8        # slew thresholds, as in the Liberty header
# The setup deck hands over this long before the first measured step, so that the leakage
# window (250 to 50 ps before the step) lies in the measured deck.
HANDOVER = 0.35e-9


def ramp(slew_ns):
    """0 to 100 % time of a straight ramp whose 20 to 80 % time is slew_ns."""
    return slew_ns * 1e-9 / (HIGH - LOW)


def timeline(event, slew_ns, settle, setup):
    """Start and ramp time of each step."""
    times, t = [], 0.2e-9
    for k in range(len(event.steps)):
        edge = ramp(slew_ns) if k in event.measured else FAST
        times.append((t, edge))
        t += edge + (settle if k in event.measured else setup)
    return times, t


def points_of(cell, event, slew_ns, vdd):
    """PWL points of every input through the event."""
    times, _ = timeline(event, slew_ns, cell.settle, cell.setup)
    points = {pin: [(0.0, 0.0)] for pin in cell.inputs}
    level = {pin: 0 for pin in cell.inputs}
    for (pin, value), (start, edge) in zip(event.steps, times):
        points[pin] += [(start, level[pin] * vdd), (start + edge, value * vdd)]
        level[pin] = value
    return points


def sources(cell, event, slew_ns, vdd):
    times, stop = timeline(event, slew_ns, cell.settle, cell.setup)
    lines = [f"v{pin} {pin} 0 pwl({pwl(pts)})" for pin, pts in points_of(cell, event, slew_ns, vdd).items()]
    return lines, times, stop


def instances(cell, ports, loads_at):
    """One instance for each load column; outputs and supplies are its own."""
    lines = []
    for k in range(len(SLEWS)):
        nodes = []
        for port in ports:
            if port in cell.outputs:
                nodes.append(f"{port}_{k}")
            elif port == "VDD":
                nodes.append(f"vdd_{k}")
            elif port == "VSS":
                nodes.append("0")
            else:
                nodes.append(port)
        lines.append(f"x{k} {' '.join(nodes)} {cell.name}")
        lines.append(f"vvdd_{k} vdd_{k} 0 {{vdd}}")
        for pin in cell.outputs:
            lines.append(f"c{pin}_{k} {pin}_{k} 0 {loads_at(pin, k) * 1e-12:g}")
    return lines


def measures(cell, event, times, vdd, shift=0.0):
    """meas lines of every measured step, times less shift; and what each step switches."""
    half = vdd / 2
    lines, switched = [], {}
    for index in event.measured:
        pin, value = event.steps[index]
        start, edge = times[index]
        before = cell.evaluate(cell.levels(event.steps[:index]))
        after = cell.evaluate(cell.levels(event.steps[:index + 1]))
        outs = {out: ("rise" if after[out] else "fall") for out in after if after[out] != before[out]}
        end = start + edge + cell.settle - 0.1e-9
        switched[index] = (pin, "rise" if value else "fall", outs, end - start + 50e-12)
        sense = "rise" if value else "fall"
        start, end = start - shift, end - shift
        lines.append(f"meas tran in{index} when v({pin})={half} {sense}=1 from={start:g}")
        lines.append(f"meas tran q{index} integ i(v{pin}) from={start - 50e-12:g} to={end:g}")
        for k in range(len(SLEWS)):
            lines.append(f"meas tran leak{index}_{k} avg i(vvdd_{k}) from={start - 0.25e-9:g} to={start - 0.05e-9:g}")
            lines.append(f"meas tran e{index}_{k} integ i(vvdd_{k}) from={start - 50e-12:g} to={end:g}")
            for out, direction in outs.items():
                node = f"{out}_{k}"
                for tag, fraction in (("d", 0.5), ("lo", LOW), ("hi", HIGH)):
                    lines.append(f"meas tran {tag}{index}_{out}_{k} when v({node})={fraction * vdd} "
                                 f"{direction}=1 from={start:g}")
    return lines, switched


def event_deck(cell, ports, event, slew_ns, head, vdd):
    """The whole protocol of one event at one slew in one transient from zero.

    This is the reference that the split decks below are compared against in the tests.
    Returns the text and what each step switches.
    """
    lines_src, times, stop = sources(cell, event, slew_ns, vdd)
    lines = [f"* {cell.name} {event.name} slew {slew_ns} ns", head]
    lines += instances(cell, ports, lambda pin, k: cell.loads[pin][k])
    lines += lines_src
    lines += [f".tran 2p {stop:g} 0 {MAX_STEP:g}", ".control", "run"]
    meas, switched = measures(cell, event, times, vdd)
    lines += meas + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", switched, times


def handover(cell, event):
    """Time at which the setup deck hands its state to the measured deck, or 0 for none.

    The unmeasured steps ramp at FAST whatever the slew, so the state at this time is the
    same for every slew of the event. An event that starts with a measured step has no
    setup.
    """
    first = min(event.measured)
    if any(k not in event.measured for k in range(first, len(event.steps))):
        raise ValueError(f"{event.name}: an unmeasured step after a measured one")
    if first == 0:
        return 0.0
    times, _ = timeline(event, SLEWS[0], cell.settle, cell.setup)
    split = times[first][0] - HANDOVER
    start, edge = times[first - 1]
    if split <= start + edge:
        raise ValueError(f"{event.name}: the handover at {split:g} s falls before the setup's last ramp ends")
    return split


def setup_deck(cell, ports, event, head, vdd, ic):
    """The unmeasured steps of one event, up to the handover; writes every node voltage to ic.

    ic is a lower-case file name in the deck's folder, because ngspice lower-cases the
    arguments of its commands.
    """
    if ic != ic.lower() or "/" in ic:
        raise ValueError(f"state file {ic}: a lower-case name in the deck's folder")
    split = handover(cell, event)
    lines = [f"* {cell.name} {event.name} setup to {split:g} s", head]
    lines += instances(cell, ports, lambda pin, k: cell.loads[pin][k])
    lines += sources(cell, event, SLEWS[0], vdd)[0]
    lines += [f".tran 2p {split:g} 0 {MAX_STEP:g}", ".control", "run", f"wrnodev {ic}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def shifted(points, split):
    """PWL points from split on, with the level at split as the first point at time 0."""
    level = [v for t, v in points if t <= split][-1]
    return [(0.0, level)] + [(t - split, v) for t, v in points if t > split]


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def measured_deck(cell, ports, event, head, vdd, ic, slews=SLEWS):
    """Every slew of one event in one ngspice session, each from the setup's state.

    The first slew's sources are in the netlist; each further slew alters the sources that
    differ and runs the transient again. Each run starts with the operating point forced
    to the node voltages in ic (.ic without uic), which is the state that the setup deck
    left at the handover; an event without setup passes ic None and starts from zero.
    Returns the text and, per slew, what each step switches.
    """
    split = handover(cell, event)
    if bool(split) != bool(ic):
        raise ValueError(f"{event.name}: handover at {split:g} s with {'no ' if not ic else ''}state file")
    lines = [f"* {cell.name} {event.name} every slew from {split:g} s", head]
    lines += instances(cell, ports, lambda pin, k: cell.loads[pin][k])
    if ic:
        lines.append(f".include {ic}")
    control, switched, previous = [], [], {}
    for slew in slews:
        times, stop = timeline(event, slew, cell.settle, cell.setup)
        src = {pin: shifted(points, split) for pin, points in points_of(cell, event, slew, vdd).items()}
        if not previous:
            lines += [f"v{pin} {pin} 0 pwl({pwl(points)})" for pin, points in src.items()]
        else:
            control += [f"alter @v{pin}[pwl] = [ {pwl(points)} ]" for pin, points in src.items()
                        if points != previous[pin]]
        previous = src
        control.append(f"tran 2p {stop - split:g} 0 {MAX_STEP:g}")
        meas, steps = measures(cell, event, times, vdd, split)
        control += meas
        switched.append(steps)
    lines += [".control", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", switched


def leakage_deck(cell, ports, levels, head, vdd, outputs, internal=None):
    """Operating point of one instance in a static state; prints the power of every source.

    The outputs, and the inner nodes given, are set to their levels first, so that a latch
    settles on the side that the protocol leaves it on. A sense amplifier whose outputs
    alone are set can settle with both sense nodes half way and a current through both
    sides.
    """
    lines = [f"* {cell.name} leakage", head]
    nodes = ["vdd_0" if p == "VDD" else "0" if p == "VSS" else (f"{p}_0" if p in cell.outputs else p)
             for p in ports]
    lines.append(f"x0 {' '.join(nodes)} {cell.name}")
    lines.append(f"vvdd_0 vdd_0 0 {vdd}")
    terms = [f"{vdd} * i(vvdd_0)"]
    for pin in cell.inputs:
        level = vdd * levels.get(pin, 0)
        lines.append(f"v{pin} {pin} 0 {level}")
        if level:
            terms.append(f"{level} * i(v{pin})")
    hints = [f"v({pin}_0)={vdd * level}" for pin, level in outputs.items()]
    hints += [f"v(x0.{node})={vdd * level}" for node, level in (internal or {}).items()]
    if hints:
        lines.append(".nodeset " + " ".join(hints))
    lines += [".control", "op", f"let leak = -({' + '.join(terms)})", "print leak",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
