import sys

from jutrack import spice
from jutrack.benches.protocol import setup

CELL = "JU_SABL_AND2_X1"
PORTS = ["A_T", "A_F", "B_T", "B_F", "CLK", "S_T", "S_F", "VDD", "VSS"]
CLASSES = [(0, 0), (0, 1), (1, 0), (1, 1)]
# one class in which each output must win; a leaky sense node flips either way
HOLD_CLASSES = [(1, 0), (1, 1)]
EDGE = 50e-12               # 0 to 100 % input ramp
# The smallest load of the Liberty table on both outputs, so the losing output follows its
# sense node with the least filtering.
LOAD = 0.5e-15

# CYCLE, data rails set before CLK rises
DATA = 0.1e-9
CLOCK = 0.4e-9
EVALUATE = 1.0e-9
PERIOD = 2.0e-9

# HOLD CYCLE: CLK rises, A arrives, and B only after HOLD, so both sense nodes float
# high on their own charge until B decides. The triple-track cells hold 1 us too.
HOLD = 1e-6


def losing(a, b):
    """Output that must stay at 0 in class (a, b): S_F when A & B, else S_T."""
    return "S_F" if a and b else "S_T"


def timing(hold):
    """Rise times of A, B and CLK, the evaluation time from CLK's rise, and the period."""
    if hold:
        return {"A": CLOCK + 0.2e-9, "B": CLOCK + 0.2e-9 + HOLD, "CLK": CLOCK}, HOLD + EVALUATE, HOLD + PERIOD
    return {"A": DATA, "B": DATA, "CLK": CLOCK}, EVALUATE, PERIOD


def classes(hold):
    return HOLD_CLASSES if hold else CLASSES


def sources(vdd, hold=False):
    rise, evaluate, period = timing(hold)
    points = {pin: [(0.0, 0.0)] for pin in PORTS[:5]}
    for k, (a, b) in enumerate(classes(hold)):
        start = k * period
        high = {"A_T" if a else "A_F": rise["A"], "B_T" if b else "B_F": rise["B"], "CLK": rise["CLK"]}
        for pin, up in high.items():
            fall = CLOCK + evaluate + (0.0 if pin == "CLK" else 0.2e-9)
            points[pin] += [(start + up, 0.0), (start + up + EDGE, vdd),
                            (start + fall, vdd), (start + fall + EDGE, 0.0)]
    lines = [f"v{pin} {pin} 0 pwl({' '.join(f'{t:.6g} {v:.6g}' for t, v in pts)})"
             for pin, pts in points.items()]
    return lines, len(classes(hold)) * period


def deck(head, vdd, hold=False):
    stimulus, stop = sources(vdd, hold)
    _, evaluate, period = timing(hold)
    lines = [f"* {'hold' if hold else 'decision'} of {CELL}", head,
             f"xdut {' '.join(PORTS)} {CELL}", "vvdd VDD 0 {vdd}", "vvss VSS 0 0",
             f"cst S_T 0 {LOAD:g}", f"csf S_F 0 {LOAD:g}", *stimulus,
             f".tran {'100p' if hold else '5p'} {stop:g} 0 {'' if hold else '10p'}", ".control", "run"]
    for k, (a, b) in enumerate(classes(hold)):
        start = k * period + CLOCK
        lines.append(f"meas tran low{k} max v({losing(a, b)}) from={start:g} to={start + evaluate:g}")
        winner = "S_T" if losing(a, b) == "S_F" else "S_F"
        lines.append(f"meas tran high{k} find v({winner}) at={start + evaluate - 0.05e-9:g}")
        node = "n1" if losing(a, b) == "S_F" else "n2"
        lines.append(f"meas tran sense{k} min v(xdut.{node}) from={start:g} to={start + evaluate:g}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def peaks(figures, vdd, hold=False):
    """Peak of the losing output in each class in % of VDD.

    A class whose winning output has not reached 90 % of VDD by the end of evaluation has
    not decided, which fails the run rather than reading as a low peak.
    """
    out = []
    for k, cls in enumerate(classes(hold)):
        try:
            low, high = figures[f"low{k}"][-1], figures[f"high{k}"][-1]
        except KeyError as missing:
            raise spice.SpiceError(f"measurement {missing} is missing") from None
        if high < 0.9 * vdd:
            raise spice.SpiceError(f"class {cls} did not decide: the winning output is at {high:.3f} V")
        out.append(100 * low / vdd)
    return out


def droops(figures, vdd, hold=False):
    """Lowest level of the losing side's sense node in each class, as its droop in % of VDD."""
    out = []
    for k in range(len(classes(hold))):
        if f"sense{k}" not in figures:
            raise spice.SpiceError(f"measurement sense{k} is missing")
        out.append(100 * (vdd - figures[f"sense{k}"][-1]) / vdd)
    return out


def main(argv):
    hold = argv[:1] == ["--hold"]
    name = "sabl_and2_hold_low" if hold else "sabl_and2_low"
    try:
        head, vdd, folder, _ = setup(CELL, argv[1:] if hold else argv)
        figures = spice.run(deck(head, vdd, hold), folder, "hold" if hold else "decision")
        found, sagged = peaks(figures, vdd, hold), droops(figures, vdd, hold)
    except spice.SpiceError as error:
        print(f"decision: {error}", file=sys.stderr)
        return 1
    for (a, b), value in zip(classes(hold), found):
        print(f"{name}_{a}{b}_pct = {value:.3f}")
    print(f"{name}_pct = {max(found):.3f}")
    # the margin behind the output's peak, reported beside it
    print(f"{name.replace('_low', '_sense_droop')}_pct = {max(sagged):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
