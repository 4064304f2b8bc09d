import os
import sys

from jutrack import spice
from jutrack.views import caps

PAIRS = {"n1_n2_ff": ("n1", "n2"), "s_t_s_f_ff": ("S_T", "S_F")}


def differences(netlist):
    """Absolute difference of the wiring capacitance of each pair, fF."""
    found = caps.capacitors(netlist)
    out = {}
    for name, (first, second) in PAIRS.items():
        out[name] = abs(caps.net_capacitance(found, first) - caps.net_capacitance(found, second)) * 1e15
    return out


def main(argv):
    netlist = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("balance: no netlist, give one or run under signoff", file=sys.stderr)
        return 1
    try:
        found = differences(netlist)
    except (caps.CapsError, spice.SpiceError, OSError) as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
