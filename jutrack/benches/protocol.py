import os
import sys
from dataclasses import dataclass
from pathlib import Path

from jutrack import spice

PORTS = ["A_T", "A_F", "A_V", "B_T", "B_F", "B_V", "S_T", "S_F", "S_V", "VDD", "VSS"]
EDGE = 50e-12               # 0 to 100 % input ramp
DATA_LOAD = 52e-15          # largest load of the S_T and S_F tables, their max_capacitance
VALID_LOAD = 1e-15          # smallest load of the S_V table
WIRE = 10e-15               # wire in the max_capacitance rule


@dataclass
class Cycle:
    """One triple-track cycle: data set, validity rises in order, precharge."""
    a: int
    b: int
    first: str = "A_V"          # validity input that rises first
    evaluate: float = 1.8e-9    # validity high for this long
    period: float = 3e-9
    late_data: bool = False     # data rails rise in evaluation, LATE after the last validity
    b_later: float = 0.0        # B rails rise this much after the A rails

    DATA = 0.2e-9
    VALID = 0.6e-9
    STAGGER = 0.2e-9
    LATE = 0.3e-9

    def rails(self):
        return {"A_T": self.a, "A_F": 1 - self.a, "B_T": self.b, "B_F": 1 - self.b}

    def valid_times(self):
        second = "B_V" if self.first == "A_V" else "A_V"
        return {self.first: self.VALID, second: self.VALID + self.STAGGER}

    @property
    def data_rise(self):
        return self.last_valid + self.LATE if self.late_data else self.DATA

    @property
    def last_valid(self):
        return self.VALID + self.STAGGER

    @property
    def precharge(self):
        return self.last_valid + self.evaluate


def sources(cycles, vdd):
    """PWL sources for every input pin over the cycles, which run back to back."""
    points = {pin: [(0.0, 0.0)] for pin in ("A_T", "A_F", "A_V", "B_T", "B_F", "B_V")}
    start = 0.0
    for cycle in cycles:
        highs = {pin: (cycle.data_rise + (cycle.b_later if pin[0] == "B" else 0.0),
                       cycle.precharge + cycle.STAGGER)
                 for pin, level in cycle.rails().items() if level}
        for pin, rise in cycle.valid_times().items():
            highs[pin] = (rise, cycle.precharge)
        for pin, (rise, fall) in highs.items():
            points[pin] += [(start + rise, 0.0), (start + rise + EDGE, vdd),
                            (start + fall, vdd), (start + fall + EDGE, 0.0)]
        start += cycle.period
    lines = []
    for pin, pts in points.items():
        body = " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
        lines.append(f"v{pin} {pin} 0 pwl({body})")
    return "\n".join(lines) + "\n", start


def starts(cycles):
    out, t = [], 0.0
    for cycle in cycles:
        out.append(t)
        t += cycle.period
    return out


def sampled():
    """True in a mismatch sample of signoff's spec check, whose rows are the sampled ones only."""
    return bool(os.environ.get("SIGNOFF_SEED"))


def setup(cell, argv):
    """Header and netlist of a run: from signoff's environment, or from the arguments.

    Returns (header lines with the netlist included, vdd, run folder, netlist).
    """
    if "SIGNOFF_HEADER" in os.environ:
        head = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        if len(argv) not in (4, 5):
            sys.exit(f"usage: {Path(sys.argv[0]).name} PROCESS VDD TEMP FOLDER [NETLIST] (outside signoff)")
        process, vdd, temp, folder = argv[0], float(argv[1]), argv[2], Path(argv[3])
        head = spice.header(process, vdd, temp)
        netlist = argv[4] if len(argv) == 5 else f"build/extracted/{cell}.spice"
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise spice.SpiceError(f"no netlist {netlist}")
    return head + f".include {netlist}\n", vdd, folder, netlist


def instance(cell):
    return f"xdut {' '.join(PORTS)} {cell}\nvvdd VDD 0 {{vdd}}\nvvss VSS 0 0\n"
