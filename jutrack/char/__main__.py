import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

from jutrack import spice
from jutrack.char import decks, liberty, measure
from jutrack.char.cells import CELLS, SLEWS


class CharError(Exception):
    pass


def area_of(lef, cell):
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(lef).read_text(), re.M)
    if not match:
        raise CharError(f"{lef}: no SIZE for {cell}")
    return float(match.group(1)) * float(match.group(2))


def run_event(cell, ports, event, head, vdd, folder, slews=SLEWS):
    """One event in its folder: the setup deck where the event has one, then every slew.

    Returns (slew, what each step switches, figures) for each slew.
    """
    ic = None
    if decks.handover(cell, event):
        ic = Path(folder, "setup", "state.ic").resolve()
        spice.run(decks.setup_deck(cell, ports, event, head, vdd, ic.name), ic.parent, "setup")
        if not ic.is_file() or ".ic " not in ic.read_text():
            raise CharError(f"{ic.parent}: the setup deck left no node voltages in {ic.name}")
    text, switched = decks.measured_deck(cell, ports, event, head, vdd, ic, slews)
    found = spice.run(text, folder, "deck")
    return list(zip(slews, switched, measure.runs(found, len(slews))))


def plan(corner, cells, root, netlists):
    """Every job of the corner as (cell, kind, key, function that runs it)."""
    head = spice.header(corner["process"], corner["vdd"], corner["temp"])
    jobs = []
    for cell in cells:
        netlist = Path(netlists, f"{cell.name}.spice").resolve()
        if not netlist.is_file():
            raise CharError(f"no netlist {netlist}; run make library")
        ports = spice.subckt_ports(netlist, cell.name)
        include = head + f".include {netlist}\n"
        for event in cell.events:
            folder = Path(root, cell.name, event.name)
            jobs.append((cell, "event", event, partial(run_event, cell, ports, event, include, corner["vdd"], folder)))
        for k, (when, levels) in enumerate(cell.leakage):
            state = {**{pin: 0 for pin in cell.inputs}, **levels}
            text = decks.leakage_deck(cell, ports, levels, include, corner["vdd"], cell.evaluate(state),
                                      cell.settled(state))
            jobs.append((cell, "leak", when, partial(spice.run, text, Path(root, cell.name, f"leak_{k}"), "deck")))
    return jobs


def timing_sense(cell, related, pin):
    """Unateness of pin in related over every state of the other inputs."""
    others = [p for p in cell.inputs if p != related]
    senses = set()
    for k in range(2 ** len(others)):
        state = {p: (k >> i) & 1 for i, p in enumerate(others)}
        low = cell.evaluate({**state, related: 0})[pin]
        high = cell.evaluate({**state, related: 1})[pin]
        if low != high:
            senses.add("positive_unate" if high else "negative_unate")
    if len(senses) != 1:
        raise CharError(f"{cell.name}: {pin} is {'binate' if senses else 'independent'} in {related}")
    return senses.pop()


def sides_by_power_group(cell, related, grid):
    """Side states of one arc by power group, as {when: {side: table}}.

    An event in which S_V switches alone books all of its energy to S_V, and one in which
    a data output switches with it books half, so the two kinds of side state need groups
    of their own. Every other arc keeps one group without a condition.
    """
    if not cell.evaluates:
        return {"": grid}
    events = {event.name: event for event in cell.events}
    parts = {True: {}, False: {}}
    for side, table in grid.items():
        parts[bool(cell.evaluates[1](cell.levels(events[side].steps)))][side] = table
    if not parts[True] or not parts[False]:
        return {"": grid}
    return {cell.power_when(related, evaluating): part for evaluating, part in parts.items()}


def characterise(cell, results, vdd, lef):
    """Liberty data of one cell from the figures of its decks."""
    leakage, per_arc, caps = [], {}, {}
    for kind, key, found in results:
        if kind == "leak":
            leakage.append((key, measure.get(found, "leak") * 1e12))
            continue
        for slew, switched, figures in found:
            arcs, pin_caps = measure.event_points(figures, switched, cell.loads, vdd, len(SLEWS))
            for (pin, edge), cap in pin_caps.items():
                caps.setdefault(pin, {}).setdefault(edge, []).append(cap)
            for (pin, edge, out, direction), points in arcs.items():
                per_arc.setdefault((pin, out), {}).setdefault(direction, {}).setdefault(
                    key.name, {})[slew] = points
    outputs = {}
    for pin, (function, _) in cell.outputs.items():
        arcs = []
        for related in cell.inputs:
            directions = per_arc.get((related, pin))
            if not directions:
                continue
            tables, power = {}, {}
            for direction, sides in directions.items():
                grid = {side: [by_slew[s] for s in SLEWS] for side, by_slew in sides.items()
                        if len(by_slew) == len(SLEWS)}
                delay, slew, _, _ = measure.slowest(grid)
                tables[direction] = (delay, slew)
                for when, group in sides_by_power_group(cell, related, grid).items():
                    power.setdefault(when, {})[direction] = measure.slowest(group)[2]
            sense = timing_sense(cell, related, pin)
            kind = "combinational_rise" if related in cell.data_pins else "combinational"
            arcs.append({"related": related, "sense": sense, "type": kind, "tables": tables, "power": power})
        outputs[pin] = {"function": function, "loads": cell.loads[pin], "arcs": arcs}
    inputs = {}
    for pin in cell.inputs:
        edges = {edge: max(values) for edge, values in caps.get(pin, {}).items()}
        if not edges:
            raise CharError(f"{cell.name}: no capacitance measured on {pin}")
        edges.setdefault("fall", edges.get("rise"))
        edges.setdefault("rise", edges.get("fall"))
        inputs[pin] = edges
    return {"name": cell.name, "area": area_of(lef, cell.name), "leakage": leakage,
            "inputs": inputs, "outputs": outputs}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise jutrack cells into one Liberty file.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--process", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--cells", nargs="*", default=list(CELLS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    corner = {"name": args.corner, "process": args.process, "vdd": args.vdd, "temp": args.temp}
    start = time.time()
    try:
        unknown = set(args.cells) - set(CELLS)
        if unknown:
            raise CharError(f"unknown cells {', '.join(sorted(unknown))}")
        cells = [CELLS[name] for name in args.cells]
        jobs = plan(corner, cells, Path(args.runs, args.corner), args.netlists)
        with ThreadPoolExecutor(max_workers=args.workers) as executor:
            found = list(executor.map(lambda job: job[3](), jobs))
        data = []
        for cell in cells:
            results = [(kind, key, figures) for (c, kind, key, _), figures in zip(jobs, found) if c is cell]
            data.append(characterise(cell, results, args.vdd, Path(args.lef, f"{cell.name}.lef")))
        name = Path(args.out).stem
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        liberty.write(args.out, name, args.vdd, args.temp, data)
    except (CharError, spice.SpiceError, OSError, ValueError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    print(f"char: {args.corner}: {len(jobs)} jobs on {args.workers} workers in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
