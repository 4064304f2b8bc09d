import os

import pytest

from jutrack import spice
from jutrack.char import decks, measure
from jutrack.char.cells import CELLS, SLEWS

CELL = CELLS["JU_BSTTL_NAND2_X1"]
NETLIST = "build/extracted/JU_BSTTL_NAND2_X1.spice"
VDD = 1.2
SLEW = SLEWS[2]
COLUMN = 2                  # load column of the comparison


def event(name):
    return next(e for e in CELL.events if e.name == name)


def head():
    return spice.header("tt", VDD, 25) + f".include {os.path.abspath(NETLIST)}\n"


def characterised(tmp_path, name):
    """Energy groups of every arc of one event deck, as the characteriser makes them."""
    text, switched, times = decks.event_deck(CELL, spice.subckt_ports(NETLIST, CELL.name), event(name), SLEW, head(), VDD)
    found = spice.run(text, tmp_path / "char", "deck")
    arcs, _ = measure.event_points(found, switched, CELL.loads, VDD, len(SLEWS))
    return {key: points[COLUMN][2] for key, points in arcs.items()}, times


def window_end(times, index):
    """3 ns after the step, or 50 ps before the next one."""
    return min([times[index][0] + 3e-9] + [t - 50e-12 for t, _ in times[index + 1:]])


def supply_energy(tmp_path, name, times):
    """Energy in pJ of each measured step of one instance, written apart from the characteriser.

    Supply energy from 50 ps before the step for 3 ns or up to 50 ps before the next step,
    less the leakage of the 200 ps before it, less C V2 of each load that the step raises.
    """
    load = CELL.loads["S_T"][COLUMN] * 1e-12
    lines = [f"* supply energy of {name}", head(),
             f"xdut {' '.join(spice.subckt_ports(NETLIST, CELL.name))} {CELL.name}",
             f"vsupply VDD 0 {VDD}", "vground VSS 0 0",
             *(f"c{pin} {pin} 0 {load:g}" for pin in CELL.outputs),
             *decks.sources(CELL, event(name), SLEW, VDD)[0],
             f".tran 2p {times[-1][0] + 4e-9:g} 0 10p"]
    for index in event(name).measured:
        start = times[index][0]
        lines.append(f".meas tran supply{index} integ i(vsupply) from={start - 50e-12:g} "
                     f"to={window_end(times, index):g}")
        lines.append(f".meas tran quiet{index} avg i(vsupply) from={start - 250e-12:g} to={start - 50e-12:g}")
    found = spice.run("\n".join(lines) + "\n.end\n", tmp_path / "plain", "plain")
    energies = {}
    for index in event(name).measured:
        after = CELL.levels(event(name).steps[:index + 1])
        old, new = CELL.evaluate(CELL.levels(event(name).steps[:index])), CELL.evaluate(after)
        raised = sum(1 for pin in new if new[pin] and not old[pin])
        supply = -found[f"supply{index}"][0] * VDD
        leakage = -found[f"quiet{index}"][0] * VDD * (window_end(times, index) - times[index][0] + 50e-12)
        energies[index] = (supply - leakage - raised * load * VDD ** 2) * 1e12
    return energies


def test_validity_event_splits_evaluation_and_precharge_equally(tmp_path):
    groups, times = characterised(tmp_path, "A_V_00")
    energies = supply_energy(tmp_path, "A_V_00", times)
    evaluation = [groups[("A_V", "rise", out, "rise")] for out in ("S_T", "S_V")]
    precharge = [groups[("A_V", "fall", out, "fall")] for out in ("S_T", "S_V")]
    assert len(groups) == 4
    for shares, energy in ((evaluation, energies[3]), (precharge, energies[4])):
        assert shares[0] == pytest.approx(shares[1], rel=1e-9)
        assert sum(shares) == pytest.approx(energy, rel=0.05)


def test_single_output_data_event_against_ngspice(tmp_path):
    groups, times = characterised(tmp_path, "A_T_B_T")
    energies = supply_energy(tmp_path, "A_T_B_T", times)
    assert list(groups) == [("A_T", "rise", "S_F", "rise")]
    assert groups[("A_T", "rise", "S_F", "rise")] == pytest.approx(energies[3], rel=0.05)
