from pathlib import Path

from jutrack import spice

# BIAS STATE
# Evaluation with no pair open, levels in units of vdd. Every one of these nets is held
# by an ideal source, except the measured net, whose source ramps instead.
BIAS = {"A_V": 1, "B_V": 1, "A_T": 0, "A_F": 0, "B_T": 0, "B_F": 0,
        "n1": 1, "n2": 1, "S_T": 0, "S_F": 0, "VDD": 1, "VSS": 0}
STATE = "evaluation with no pair open (A_V = B_V = VDD, data rails at 0, n1 = n2 = VDD, S_T = S_F = 0)"

# SWEEP
# On JU_BSTTL_NAND2_X1 at tt, halving the step moved n1, n2, S_T and S_F by 0.001 % at
# most, and doubling the ramp by 0.034 % at most.
RAMP = 100e-12              # 0 to vdd, s
STEPS = 500                 # time points of the ramp and voltage points of the DC sweep

NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "q": 3, "m": 4}


class NodeError(spice.SpiceError):
    pass


def subcircuits(netlist):
    """Every .subckt of the netlist as {name: (ports, parameters, body lines)}."""
    path = Path(netlist)
    if not path.is_file():
        raise NodeError(f"no netlist {path}")
    blocks, current = {}, None
    for line in spice.logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NodeError(f"{path}: .subckt {current} has no .ends")
            if len(words) < 3:
                raise NodeError(f"{path}: .subckt without a name and ports: {line}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            parameters = [word for word in words[2:] if "=" in word]
            blocks[current] = (ports, parameters, [])
        elif keyword == ".ends":
            if current is None:
                raise NodeError(f"{path}: .ends outside a .subckt")
            current = None
        elif current is not None:
            blocks[current][2].append(line)
    if current is not None:
        raise NodeError(f"{path}: .subckt {current} has no .ends")
    return blocks


def element_nets(line):
    words = line.split()
    letter = words[0][0].lower()
    if letter == ".":
        return []
    if letter == "x":
        head = []
        for word in words[1:]:
            if "=" in word:
                break
            head.append(word)
        if len(head) < 2:
            raise NodeError(f"cannot read instance: {line}")
        return head[:-1]
    if letter not in NODES or len(words) < NODES[letter] + 2:
        raise NodeError(f"cannot read element: {line}")
    return words[1:NODES[letter] + 1]


def cell_nets(netlist, cell):
    """Subcircuits of the netlist and every net of the cell, keyed by lower-case name."""
    blocks = subcircuits(netlist)
    if cell not in blocks:
        raise NodeError(f"{netlist}: no .subckt {cell}")
    ports, _, body = blocks[cell]
    nets = {port.lower(): port for port in ports}
    for line in body:
        for net in element_nets(line):
            nets.setdefault(net.lower(), net)
    return blocks, nets


def check(netlist, cell, nodes):
    """Subcircuits and nets of the cell, once every node and every net of the bias is found in it."""
    blocks, nets = cell_nets(netlist, cell)
    missing = [net for net in dict.fromkeys([*nodes, *BIAS]) if net.lower() not in nets]
    if missing:
        raise NodeError(f"{netlist}: {cell} has no net {', '.join(missing)}")
    return blocks, nets


def deck(netlist, cell, node, process="tt", vdd=1.2, temp=25, ramp=RAMP, steps=STEPS):
    """Deck that ramps node from 0 to vdd, then sweeps it in DC over the same voltages."""
    blocks, nets = check(netlist, cell, [node])
    held = {net: level for net, level in BIAS.items() if net.lower() != node.lower()}
    ports = blocks[cell][0]
    port_names = {port.lower() for port in ports}
    reached = [nets[net.lower()] for net in [node, *held]]
    extra = [net for net in reached if net.lower() not in port_names]
    copy = f"{cell}_nodes"

    # CELL WITH THE HELD NETS AS PORTS
    lines = [f"* whole-node capacitance of {node} in {cell}", spice.header(process, vdd, temp)]
    for name, (block_ports, parameters, body) in blocks.items():
        if name == cell:
            lines.append(f".subckt {copy} {' '.join(ports + extra + parameters)}")
        else:
            lines.append(f".subckt {name} {' '.join(block_ports + parameters)}")
        lines += body
        lines.append(f".ends {copy if name == cell else name}")
    lines.append(f"xcell {' '.join(ports + extra)} {copy}")

    # SOURCES
    for net, level in held.items():
        lines.append(f"vhold_{net} {nets[net.lower()]} 0 {level * vdd:g}")
    reached_names = {net.lower() for net in reached}
    # a port the bias leaves open gets 1 Tohm to ground, so the DC solution exists
    # even where the cell leaves it unconnected
    lines += [f"ropen_{port} {port} 0 1e12" for port in ports if port.lower() not in reached_names]
    lines.append(f"vsweep {nets[node.lower()]} 0 dc 0 pwl(0 0 {ramp:g} {vdd:g})")

    # CHARGE OF THE RAMP AND OF THE CONDUCTION
    step = ramp / steps
    lines += [".control",
              f"tran {step:g} {ramp:g} 0 {step:g}",
              f"meas tran qramp integ i(vsweep) from=0 to={ramp:g}",
              f"dc vsweep 0 {vdd:g} {vdd / steps:g}",
              f"meas dc qdc integ i(vsweep) from=0 to={vdd:g}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance(found, ramp, vdd, label):
    """(Q_ramp - Q_conduction) / vdd from the figures of one run, farads."""
    try:
        ramp_charge = -found["qramp"][-1]
        conduction = -found["qdc"][-1] * ramp / vdd
    except KeyError as missing:
        raise NodeError(f"{label}: measurement {missing} is missing") from None
    value = (ramp_charge - conduction) / vdd
    if not value > 0:
        raise NodeError(f"{label}: capacitance {value:g} F is not positive")
    return value


def measure(netlist, cell, node, folder, process="tt", vdd=1.2, temp=25, ramp=RAMP, steps=STEPS):
    """Whole capacitance of one net from its own ngspice run in folder, farads."""
    text = deck(netlist, cell, node, process, vdd, temp, ramp, steps)
    return capacitance(spice.run(text, folder, "nodecap"), ramp, vdd, f"{cell} {node}")


def whole_node(netlist, cell, nodes, folder, process="tt", vdd=1.2, temp=25, workers=None):
    """{node: farads}, each node in its own run under folder/cell/node."""
    jobs = [(deck(netlist, cell, node, process, vdd, temp), Path(folder, cell, node), "nodecap")
            for node in nodes]
    found = spice.pool(jobs, workers)
    return {node: capacitance(figures, RAMP, vdd, f"{cell} {node}") for node, figures in zip(nodes, found)}
