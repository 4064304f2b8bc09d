import sys

from jutrack import spice
from jutrack.benches.protocol import DATA_LOAD, VALID_LOAD, WIRE, Cycle, instance, sampled, setup, sources, starts

CELLS = {"JU_BSTTL_NAND2_X1": "bsttl_nand2_ps", "JU_STTL_NAND2_X1": "sttl_nand2_ps"}


DATA_PINS = ("A_T", "A_F", "B_T", "B_F")
STAGGER_B = 0.3e-9          # B rails rise after the A rails, so their coupling is charged too
WINDOW = 0.25e-9
# Short cycles: the margins moved by 0.03 ps at most against 1.8 ns of evaluation in 3 ns.
# Each crossing is looked for only up to the cycle's precharge, so an S_V that has not
# risen by then fails the run instead of reading the next cycle.
EVALUATE = 1.0e-9
PERIOD = 2.2e-9


def cycles(evaluate=EVALUATE, period=PERIOD):
    return [Cycle(a, b, first, evaluate=evaluate, period=period)
            for first in ("A_V", "B_V") for a in (0, 1) for b in (0, 1)]


def deck(cell, head, vdd, charges=True, evaluate=EVALUATE, period=PERIOD):
    """Every cycle's crossings, and unless left out the charge that each data input draws on
    a rise in precharge and on one in evaluation."""
    runs = cycles(evaluate, period)
    late = [Cycle(1, 1, late_data=True, b_later=STAGGER_B), Cycle(0, 0, late_data=True, b_later=STAGGER_B)] \
        if charges else []
    stimulus, stop = sources(runs + late, vdd)
    lines = [f"* vmargin of {cell}", head, instance(cell), stimulus,
             f"cst S_T 0 {DATA_LOAD:g}", f"csf S_F 0 {DATA_LOAD:g}", f"csv S_V 0 {VALID_LOAD:g}",
             f".tran 5p {stop:g} 0 10p", ".control", "run"]
    half = vdd / 2
    for k, (cycle, start) in enumerate(zip(runs, starts(runs))):
        begin, end = start + cycle.last_valid, start + cycle.precharge
        data = "S_F" if cycle.a and cycle.b else "S_T"
        lines.append(f"meas tran data{k} when v({data})={half} rise=1 from={begin:g} to={end:g}")
        lines.append(f"meas tran valid{k} when v(S_V)={half} rise=1 from={begin:g} to={end:g}")

    # charge of each data input, first on its rise in precharge, then in evaluation
    for pin in DATA_PINS if charges else ():
        start = next(t for cycle, t in zip(runs, starts(runs)) if cycle.rails()[pin])
        lines.append(f"meas tran charge integ i(v{pin}) from={start + Cycle.DATA - 50e-12:g} "
                     f"to={start + Cycle.VALID - 50e-12:g}")
    for cycle, start in zip(late, starts(runs + late)[len(runs):]):
        for pin, level in cycle.rails().items():
            if level:
                rise = start + cycle.data_rise + (cycle.b_later if pin[0] == "B" else 0.0)
                lines.append(f"meas tran charge integ i(v{pin}) from={rise - 50e-12:g} to={rise + WINDOW:g}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(runs)


def margins(figures, count):
    """Margin of each cycle in ps, S_V's crossing less the data output's."""
    out = []
    for k in range(count):
        try:
            data, valid = figures[f"data{k}"][-1], figures[f"valid{k}"][-1]
        except KeyError as missing:
            raise spice.SpiceError(f"measurement {missing} is missing") from None
        out.append((valid - data) * 1e12)
    return out


def load_slack(found, vdd):
    """fF by which the data load exceeds four of the largest data input capacitance and the wire."""
    if len(found.get("charge", [])) < 2 * len(DATA_PINS):
        raise spice.SpiceError("measurement charge is missing")
    pin = max(abs(charge) for charge in found["charge"]) / vdd
    return pin * 1e15, (DATA_LOAD - 4 * pin - WIRE) * 1e15


def measure(head, vdd, folder, cell="JU_BSTTL_NAND2_X1", charges=True, **timing):
    text, count = deck(cell, head, vdd, charges, **timing)
    found = spice.run(text, folder, "vmargin")
    out = {CELLS[cell]: margins(found, count)}
    if charges:
        figure = CELLS[cell].removesuffix("_ps")
        pin, slack = load_slack(found, vdd)
        out.update({f"{figure}_cin_data_ff": [pin], f"{figure}_load_slack_ff": [slack]})
    return out


def main(argv):
    cells = []
    while argv[:1] == ["--cell"]:
        cells.append(argv[1])
        argv = argv[2:]
    found = {}
    try:
        for cell in cells or ["JU_BSTTL_NAND2_X1"]:
            if cell not in CELLS:
                raise spice.SpiceError(f"no vmargin figure for {cell}")
            head, vdd, folder, _ = setup(cell, argv)
            # the load rows take no samples, so a mismatch run leaves the charges out
            found.update(measure(head, vdd, folder / cell, cell, charges=not sampled()))
    except spice.SpiceError as error:
        print(f"vmargin: {error}", file=sys.stderr)
        return 1
    for name, values in found.items():
        for value in values:
            print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
