import sys

from jutrack import spice
from jutrack.benches.protocol import DATA_LOAD, Cycle, instance, sampled, setup, sources, starts

CELL = "JU_BSTTL_NAND2_X1"
HOLD = 1e-6
FORCE = "rforce"
# The holds run at a tight truncation tolerance (ngspice's default is 7). A dip that the circuit
# makes by itself has no source corner to place a time point on, and at the default a 0.3 ns dip
# of n1 between two 1 ns steps read at half its depth. At 0.005 it reads within 1.2 % of a 1 ps
# transient wherever it falls, for about a fifth more CPU time than the default.
HOLD_TRTOL = 0.005
# Short cycles and a 10 mV sweep: write and release moved by 0.03 ps at most against 1.8 ns
# of evaluation in 3 ns and a 1 mV sweep.
EVALUATE = 1.0e-9
PERIOD = 2.2e-9
SWEEP_STEP = 0.01


def cycles(evaluate=EVALUATE, period=PERIOD):
    """n2 discharges through one pair in each of the first three; no n1 pair opens in the last two."""
    writes = [Cycle(a, b, evaluate=evaluate, period=period) for a, b in ((0, 0), (0, 1), (1, 0))]
    holds = [Cycle(a, b, evaluate=HOLD, period=HOLD + 2e-9) for a, b in ((1, 0), (0, 1))]
    return writes, holds


def deck(head, vdd, with_holds=True, evaluate=EVALUATE, period=PERIOD, sweep_step=SWEEP_STEP):
    writes, holds = cycles(evaluate, period)
    stimulus, write_stop = sources(writes, vdd)
    hold_stimulus, hold_stop = sources(holds, vdd)
    half = vdd / 2
    lines = [f"* keeper of {CELL}", head, instance(CELL), stimulus,
             f"cst S_T 0 {DATA_LOAD:g}", f"csf S_F 0 {DATA_LOAD:g}",
             # forces n2 for the threshold sweep, then is opened to 1 Tohm
             f"{FORCE} xdut.n2 nforce 1m", "vforce nforce 0 0",
             ".control",
             # threshold of the forward inverter n2 -> S_T on the cell itself, in evaluation
             *(f"alter v{pin} dc={vdd}" for pin in ("A_T", "B_T", "A_V", "B_V")),
             f"dc vforce 0 {vdd} {sweep_step:g}",
             "meas dc threshold find v(xdut.n2) when v(S_T)=v(xdut.n2)",
             "set threshold = $&threshold",
             f"alter {FORCE} 1e12",
             *(f"alter v{pin} dc=0" for pin in ("A_T", "B_T", "A_V", "B_V")),
             # write and release on a fine step
             f"tran 5p {write_stop:g} 0 10p"]
    for k, (cycle, start) in enumerate(zip(writes, starts(writes))):
        begin = start + cycle.last_valid
        end = start + cycle.precharge
        lines.append(f"meas tran vrise{k} when v(xdut.v)={half} rise=1 from={begin:g} to={end:g}")
        lines.append(f"meas tran vfall{k} when v(xdut.v)={half} fall=1 from={end:g}")
        lines.append(f"meas tran write{k} when v(xdut.n2)=$threshold fall=1 from={begin:g} to={end:g}")
        lines.append(f"meas tran release{k} when v(xdut.n2)=$threshold rise=1 from={end:g} "
                     f"to={start + cycle.period:g}")

    # HOLDS
    # The holds get a run of their own from the precharged state, so that the tight tolerance
    # does not step through the writes again.
    if not with_holds:
        return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n", len(writes), len(writes)
    for line in hold_stimulus.splitlines():
        source, body = line.split()[0], line[line.index("pwl(") + 4:-1]
        lines.append(f"alter @{source}[pwl] = [ {body} ]")
    lines += [f"option trtol={HOLD_TRTOL:g}", f"tran 10p {hold_stop:g} 0 1n"]
    for k, (cycle, start) in enumerate(zip(holds, starts(holds)), len(writes)):
        begin = start + cycle.last_valid
        end = start + cycle.precharge
        lines.append(f"meas tran vrise{k} when v(xdut.v)={half} rise=1 from={begin:g}")
        lines.append(f"meas tran held{k} min v(xdut.n1) from={begin:g} to={end:g}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(writes), len(writes) + len(holds)


def figures(found, writes, total, vdd):
    """write_ps, release_ps and hold_droop_pct of every cycle; the droop is taken at n1's lowest point."""
    def get(name):
        try:
            return found[name][-1]
        except KeyError:
            raise spice.SpiceError(f"measurement {name} is missing") from None
    out = {"threshold_v": [get("threshold")], "write_ps": [], "release_ps": [], "hold_droop_pct": []}
    for k in range(writes):
        out["write_ps"].append((get(f"write{k}") - get(f"vrise{k}")) * 1e12)
        out["release_ps"].append((get(f"release{k}") - get(f"vfall{k}")) * 1e12)
    for k in range(writes, total):
        out["hold_droop_pct"].append(100.0 * (vdd - get(f"held{k}")) / vdd)
    return out


def measure(head, vdd, folder, with_holds=True, **timing):
    text, writes, total = deck(head, vdd, with_holds, **timing)
    out = figures(spice.run(text, folder, "keeper"), writes, total, vdd)
    if not with_holds:
        del out["hold_droop_pct"]
    return out


def main(argv):
    try:
        head, vdd, folder, _ = setup(CELL, argv)
        # the hold row takes no samples, so a mismatch run leaves the holds out
        result = measure(head, vdd, folder, with_holds=not sampled())
    except spice.SpiceError as error:
        print(f"keeper: {error}", file=sys.stderr)
        return 1
    for name, values in result.items():
        for value in values:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
