"""Leakage bench command: energy, NSD and NED of every cell and the locked ratios.

Inside signoff's spec check it takes the corner, models and the triple-track netlist from
signoff's environment; outside it takes PROCESS VDD TEMP FOLDER [NETLIST] as the other
benches do. The kit's AND2 and OR2 come from build/extracted (signoff extract).
"""
import argparse
import os
import sys
from pathlib import Path

from jutrack import spice
from jutrack.benches.protocol import setup
from jutrack.leakage import bench, figures

KIT_NETLISTS = "build/extracted"
# the locked rows: cell's figure over the reference's, both over the 16 history events
RATIOS = {"bsttl_nand2_nsd_ratio": ("bsttl_nand2", "wddl_and2", "nsd_pct"),
          "bsttl_nand2_ned_ratio": ("bsttl_nand2", "wddl_and2", "ned_pct"),
          "bsttl_sttl_nsd_ratio": ("bsttl_nand2", "sttl_nand2", "nsd_pct")}
FAULT_CAP = 2e-15           # the plan's capacitor fault, on an inner node of the balanced cell


def kit_ports(folder):
    out = {}
    for cell in (bench.KIT_AND, bench.KIT_OR):
        path = Path(folder, f"{cell}.spice").resolve()
        if not path.is_file():
            raise spice.SpiceError(f"no netlist {path}; run make library")
        out[cell] = (path, spice.subckt_ports(path, cell))
    return out


def measure(head, vdd, folder, netlists, kit_folder=KIT_NETLISTS, cap_node=None):
    """Figures of every cell and the ratios; cap_node adds FAULT_CAP from that inner node of
    the balanced cell under test to ground."""
    kit = kit_ports(kit_folder)
    kit_head = head + "".join(f".include {path}\n" for path, _ in kit.values())
    _, history, paper = figures.schedule()
    out = {}
    for tag, style in bench.STYLES.items():
        if style in ("triple", "sabl"):
            ports = spice.first_ports(netlists, bench.OWN[tag])
        elif style == "wddl":
            ports = (kit[bench.KIT_AND][1], kit[bench.KIT_OR][1])
        else:
            ports = kit[bench.KIT_AND][1]
        extra = f"cfault xgut.{cap_node} 0 {FAULT_CAP:g}\n" if cap_node and tag == "bsttl_nand2" else ""
        clock = [] if style == "sabl" else None
        energies = bench.run(tag, kit_head + extra, vdd, ports, Path(folder, tag), clock=clock)
        for name, value in figures.summary(energies, history, paper).items():
            out[f"{tag}_{name}"] = value
        if clock:
            summary = figures.summary(clock, history, paper)
            out[f"{tag}_clock_mean_fj"] = summary["mean_fj"]
            out[f"{tag}_clock_nsd_pct"] = summary["nsd_pct"]
    for name, (cell, reference, figure) in RATIOS.items():
        out[name] = figures.ratio(out[f"{cell}_{figure}"], out[f"{reference}_{figure}"], name)
    return out


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kit", default=KIT_NETLISTS, help="folder of the kit's extracted AND2 and OR2")
    parser.add_argument("--cap", help="inner node of JU_BSTTL_NAND2_X1 that gets the 2 fF fault capacitor")
    parser.add_argument("rest", nargs="*", help="PROCESS VDD TEMP FOLDER [NETLIST] outside signoff")
    args = parser.parse_args(argv)
    try:
        head, vdd, folder, netlist = setup(bench.TRIPLE["bsttl_nand2"], args.rest)
        netlists = [netlist]
        if "SIGNOFF_NETLIST" not in os.environ:
            for tag, cell in bench.OWN.items():
                if tag != "bsttl_nand2":
                    netlists.append(netlist.with_name(f"{cell}.spice"))
                    head += f".include {netlists[-1]}\n"
        found = measure(head, vdd, folder, netlists, args.kit, args.cap)
    except (spice.SpiceError, figures.FigureError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
