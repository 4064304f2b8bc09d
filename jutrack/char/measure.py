from jutrack.spice import SpiceError


def get(found, name):
    try:
        return found[name.lower()][-1]
    except KeyError:
        raise SpiceError(f"measurement {name} is missing") from None


def runs(found, count):
    """Split the figures of a session that ran count transients into one dict a run.

    Every figure must be printed once a run.
    """
    split = [{} for _ in range(count)]
    for name, values in found.items():
        if len(values) != count:
            raise SpiceError(f"measurement {name} printed {len(values)} times in {count} runs")
        for figures, value in zip(split, values):
            figures[name] = [value]
    return split


def event_points(found, switched, loads, vdd, instances):
    """Delay, slew (ns) and energy (pJ) of every switched output, per step and instance.

    Energy is what the instance's supply gives over the step, less its leakage before
    the step and the CV2 of the loads that rise. Where one step switches several outputs,
    each output's group carries an equal share, so that their sum is the step's energy.
    Returns {(related, edge, output, direction): [(delay, slew, energy) per instance]}
    and {(related, edge): capacitance in pF}.
    """
    arcs, caps = {}, {}
    for index, (pin, edge, outs, window) in switched.items():
        t_in = get(found, f"in{index}")
        caps[(pin, edge)] = abs(get(found, f"q{index}")) / vdd / instances * 1e12
        for k in range(instances):
            energy = -get(found, f"e{index}_{k}") * vdd
            for out, direction in outs.items():
                if direction == "rise":
                    energy -= loads[out][k] * 1e-12 * vdd * vdd
            leak = -get(found, f"leak{index}_{k}") * vdd
            share = (energy - leak * window) / max(len(outs), 1)
            for out, direction in outs.items():
                delay = get(found, f"d{index}_{out}_{k}") - t_in
                low, high = get(found, f"lo{index}_{out}_{k}"), get(found, f"hi{index}_{out}_{k}")
                slew = abs(high - low)
                arcs.setdefault((pin, edge, out, direction), []).append(
                    (delay * 1e9, slew * 1e9, share * 1e12))
    return arcs, caps


def slowest(samples):
    """samples: {side: [[(delay, slew, energy) per load] per slew]}.

    Each grid point takes the side state with the largest delay, and that state's slew
    and energy. Returns the three tables and, per point, the side state chosen.
    """
    sides = list(samples)
    if not sides:
        raise SpiceError("no side state to choose from")
    rows = len(samples[sides[0]])
    cols = len(samples[sides[0]][0])
    delay, slew, energy, chosen = [], [], [], []
    for i in range(rows):
        d_row, s_row, e_row, c_row = [], [], [], []
        for j in range(cols):
            side = max(sides, key=lambda name: samples[name][i][j][0])
            d, s, e = samples[side][i][j]
            d_row.append(d)
            s_row.append(s)
            e_row.append(e)
            c_row.append(side)
        delay.append(d_row)
        slew.append(s_row)
        energy.append(e_row)
        chosen.append(c_row)
    return delay, slew, energy, chosen
