import os
import sys
from pathlib import Path

from jutrack import spice
from jutrack.benches.protocol import setup

CELL = "JU_BSTTL_NAND2_X1"
CELLS = {"bsttl": CELL, "sttl": "JU_STTL_NAND2_X1"}                            # tag: triple-track cell
KIT_GATES = {"and2": ("sg13g2_and2_1", "vdd"), "or2": ("sg13g2_or2_1", "0")}   # gate, level on B
KIT_NETLISTS = "build/extracted"

STAGES = 4                          # the last one loads the middle one
MIDDLE = 2
EDGE = 50e-12
DATA, VALID = 0.2e-9, 0.6e-9        # first stage's rails, then its A_V, in each cycle
EVALUATE = 6e-9                     # A_V of the first stage high for this long
PERIOD = 13e-9
KIT_RISE, KIT_FALL = 1e-9, 6e-9
LOW, HIGH = 0.2, 0.8


def instance(name, cell, order, nodes):
    missing = set(order) - set(nodes)
    if missing:
        raise spice.SpiceError(f"{cell}: no chain node for port {', '.join(sorted(missing))}")
    return f"{name} {' '.join(nodes[port] for port in order)} {cell}"


def pwl(node, points):
    return f"v{node} {node} 0 pwl({' '.join(f'{t:.6g} {v:.6g}' for t, v in points)})"


def pulse(rise, fall, vdd):
    return [(0, 0), (rise, 0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)]


def triple_chain(tag, cell, order, vdd):
    """Each stage's S_T, S_F and S_V drive the next one's A_T, A_F and A_V; B is held at 1.

    With B = 1 the cell inverts, so the middle stage raises S_F in the first cycle (A = 1 at
    the first stage) and S_T in the second.
    """
    lines = []
    for k in range(STAGES):
        nodes = {"A_T": f"{tag}_at{k}", "A_F": f"{tag}_af{k}", "A_V": f"{tag}_av{k}",
                 "B_T": "vdd", "B_F": "0", "B_V": "vdd",
                 "S_T": f"{tag}_at{k + 1}", "S_F": f"{tag}_af{k + 1}", "S_V": f"{tag}_av{k + 1}",
                 "VDD": "vdd", "VSS": "0"}
        lines.append(instance(f"x{tag}{k}", cell, order, nodes))
    rails = {f"{tag}_{rail}0": [(0, 0)] for rail in ("at", "af", "av")}
    for cycle, rail in enumerate(("at", "af")):
        start = cycle * PERIOD
        fall = start + VALID + EVALUATE
        rails[f"{tag}_{rail}0"] += pulse(start + DATA, fall + 2 * EDGE, vdd)[1:]
        rails[f"{tag}_av0"] += pulse(start + VALID, fall, vdd)[1:]
    lines += [pwl(node, points) for node, points in rails.items()]
    return lines


def kit_chain(tag, cell, order, level, vdd):
    lines = []
    for k in range(STAGES):
        nodes = {"A": f"{tag}{k}", "B": level, "X": f"{tag}{k + 1}", "VDD": "vdd", "VSS": "0"}
        lines.append(instance(f"x{tag}{k}", cell, order, nodes))
    lines.append(pwl(f"{tag}0", pulse(KIT_RISE, KIT_FALL, vdd)))
    return lines


def crossings(node, direction, start, vdd, name):
    return [f"meas tran {name}_{tag} when v({node})={fraction * vdd:g} {direction}=1 from={start:g}"
            for tag, fraction in (("d", 0.5), ("lo", LOW), ("hi", HIGH))]


def deck(head, vdd, orders, kit):
    """orders: {triple-track tag: ports}; kit: {gate tag: (netlist, ports)}; head already
    includes the triple-track netlists."""
    names = [CELLS[tag] for tag in orders] + [cell for cell, _ in KIT_GATES.values()]
    lines = [f"* delay chains of {', '.join(names)}", head]
    lines += [f".include {path}" for path, _ in kit.values()]
    lines += [f"vvdd vdd 0 {vdd}"]
    for tag, order in orders.items():
        lines += triple_chain(tag, CELLS[tag], order, vdd)
    for tag, (cell, level) in KIT_GATES.items():
        lines += kit_chain(tag, cell, kit[tag][1], level, vdd)
    lines += [f".tran 2p {2 * PERIOD:g} 0 10p", ".control", "run"]
    m, n = MIDDLE, MIDDLE + 1
    for tag in orders:
        for cycle in range(2):
            start = cycle * PERIOD
            precharge = start + VALID + EVALUATE
            for edge, at in (("rise", start), ("fall", precharge)):
                lines += crossings(f"{tag}_av{m}", edge, at, vdd, f"{tag}_av_{edge}{cycle}")
                data = ("s_f", f"{tag}_af{n}") if cycle == 0 else ("s_t", f"{tag}_at{n}")
                for out, node in (data, ("s_v", f"{tag}_av{n}")):
                    lines += crossings(node, edge, at, vdd, f"{tag}_{out}_{edge}{cycle}")
    for tag in KIT_GATES:
        for edge, at in (("rise", 0), ("fall", KIT_FALL)):
            lines += crossings(f"{tag}{m}", edge, at, vdd, f"{tag}_in_{edge}")
            lines += crossings(f"{tag}{n}", edge, at, vdd, f"{tag}_out_{edge}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def get(found, name):
    try:
        return found[name][-1]
    except KeyError:
        raise spice.SpiceError(f"measurement {name} is missing") from None


def worst(means):
    """Name and value of the larger of several mean delays."""
    if not means:
        raise spice.SpiceError("no delay to choose from")
    name = max(means, key=means.get)
    return name, means[name]


def figures(found, tags=tuple(CELLS)):
    """Raw delays and slews in ps, the worst means and the ratios to the pair and between the cells.

    The middle stage raises S_F in cycle 0 and S_T in cycle 1; S_V switches in both.
    """
    def slew(name):
        return abs(get(found, f"{name}_hi") - get(found, f"{name}_lo")) * 1e12

    out = {}
    for tag in KIT_GATES:
        for edge in ("rise", "fall"):
            out[f"{tag}_{edge}_ps"] = (get(found, f"{tag}_out_{edge}_d") - get(found, f"{tag}_in_{edge}_d")) * 1e12
            out[f"{tag}_in_{edge}_slew_ps"] = slew(f"{tag}_in_{edge}")
    pair = sum(out[f"{tag}_{edge}_ps"] for tag in KIT_GATES for edge in ("rise", "fall")) / 4
    if pair <= 0:
        raise spice.SpiceError(f"pair delay {pair:.2f} ps is not positive")
    out["pair_ps"] = pair

    for tag in tags:
        def delay(out_pin, edge, cycle):
            return (get(found, f"{tag}_{out_pin}_{edge}{cycle}_d") - get(found, f"{tag}_av_{edge}{cycle}_d")) * 1e12

        for data, cycle in (("s_f", 0), ("s_t", 1)):
            out[f"{tag}_eval_{data}_ps"] = delay(data, "rise", cycle)
            out[f"{tag}_precharge_{data}_ps"] = delay(data, "fall", cycle)
        for cycle in range(2):
            out[f"{tag}_eval_s_v{cycle}_ps"] = delay("s_v", "rise", cycle)
            out[f"{tag}_precharge_s_v{cycle}_ps"] = delay("s_v", "fall", cycle)
            for edge in ("rise", "fall"):
                out[f"{tag}_a_v_{edge}{cycle}_slew_ps"] = slew(f"{tag}_av_{edge}{cycle}")
        data_means = {name: (out[f"{tag}_eval_{name}_ps"] + out[f"{tag}_precharge_{name}_ps"]) / 2
                      for name in ("s_t", "s_f")}
        valid_means = {cycle: (out[f"{tag}_eval_s_v{cycle}_ps"] + out[f"{tag}_precharge_s_v{cycle}_ps"]) / 2
                       for cycle in range(2)}
        _, out[f"{tag}_nand2_data_ps"] = worst(data_means)
        _, out[f"{tag}_nand2_validity_ps"] = worst(valid_means)
        out[f"{tag}_nand2_ratio"] = out[f"{tag}_nand2_data_ps"] / pair
        out[f"{tag}_nand2_validity_ratio"] = out[f"{tag}_nand2_validity_ps"] / pair

    # the balanced cell against the asymmetric reference, as Table IV of the STTL paper gives it
    if "bsttl" in tags and "sttl" in tags:
        out["bsttl_over_sttl_ratio"] = out["bsttl_nand2_data_ps"] / out["sttl_nand2_data_ps"]
        out["bsttl_over_sttl_validity_ratio"] = out["bsttl_nand2_validity_ps"] / out["sttl_nand2_validity_ps"]
    return out


def measure(head, vdd, folder, netlists, kit_folder=KIT_NETLISTS):
    """netlists: the files that head includes, which hold the triple-track cells."""
    kit = {}
    for tag, (cell, _) in KIT_GATES.items():
        path = Path(kit_folder, f"{cell}.spice").resolve()
        if not path.is_file():
            raise spice.SpiceError(f"no netlist {path}; run make library")
        kit[tag] = (path, spice.subckt_ports(path, cell))
    orders = {tag: spice.first_ports(netlists, cell) for tag, cell in CELLS.items()}
    text = deck(head, vdd, orders, kit)
    return figures(spice.run(text, folder, "delay"), tuple(orders))


def main(argv):
    """Outside signoff, a netlist argument is the BSTTL's and the STTL's is the file of that
    name beside it."""
    kit_folder = KIT_NETLISTS
    if argv[:1] == ["--kit"]:
        kit_folder, argv = argv[1], argv[2:]
    try:
        head, vdd, folder, netlist = setup(CELL, argv)
        netlists = [netlist]
        if "SIGNOFF_NETLIST" not in os.environ:
            netlists.append(netlist.with_name(f"{CELLS['sttl']}.spice"))
            head += f".include {netlists[-1]}\n"
        found = measure(head, vdd, folder, netlists, kit_folder)
    except spice.SpiceError as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
