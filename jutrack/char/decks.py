from jutrack.char.cells import SLEWS

FAST = 20e-12               # ramp of unmeasured steps, 0 to 100 %
# A 10 ps cap read a 16.5 ps output edge 2 ps too long, because the 20 % and 80 % crossings
# are interpolated between points; 6 ps reads it 0.3 ps too long.
MAX_STEP = 6e-12
LOW, HIGH = 0.2, 0.8        # slew thresholds, as in the Liberty header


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


def sources(cell, event, slew_ns, vdd):
    times, stop = timeline(event, slew_ns, cell.settle, cell.setup)
    points = {pin: [(0.0, 0.0)] for pin in cell.inputs}
    level = {pin: 0 for pin in cell.inputs}
    for (pin, value), (start, edge) in zip(event.steps, times):
        points[pin] += [(start, level[pin] * vdd), (start + edge, value * vdd)]
        level[pin] = value
    lines = [f"v{pin} {pin} 0 pwl({' '.join(f'{t:.6g} {v:.6g}' for t, v in pts)})"
             for pin, pts in points.items()]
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


def event_deck(cell, ports, event, slew_ns, head, vdd):
    """Deck of one event at one slew; returns the text and what each step switches."""
    lines_src, times, stop = sources(cell, event, slew_ns, vdd)
    lines = [f"* {cell.name} {event.name} slew {slew_ns} ns", head]
    lines += instances(cell, ports, lambda pin, k: cell.loads[pin][k])
    lines += lines_src
    lines += [f".tran 2p {stop:g} 0 {MAX_STEP:g}", ".control", "run"]
    half = vdd / 2
    switched = {}
    for index in event.measured:
        pin, value = event.steps[index]
        start, edge = times[index]
        before = cell.evaluate(cell.levels(event.steps[:index]))
        after = cell.evaluate(cell.levels(event.steps[:index + 1]))
        outs = {out: ("rise" if after[out] else "fall") for out in after if after[out] != before[out]}
        end = start + edge + cell.settle - 0.1e-9
        switched[index] = (pin, "rise" if value else "fall", outs, end - start + 50e-12)
        sense = "rise" if value else "fall"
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
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", switched, times


def leakage_deck(cell, ports, levels, head, vdd, outputs):
    """Operating point of one instance in a static state; prints the power of every source.

    The outputs are set to their function's values first, so that a latch settles on the
    side that the protocol leaves it on.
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
    if outputs:
        lines.append(".nodeset " + " ".join(f"v({pin}_0)={vdd * level}" for pin, level in outputs.items()))
    lines += [".control", "op", f"let leak = -({' + '.join(terms)})", "print leak",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
