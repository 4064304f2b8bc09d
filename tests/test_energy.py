import os

import pytest

from jutrack import spice
from jutrack.char import decks, measure, tables
from jutrack.char.__main__ import run_event
from jutrack.char.cells import CELLS, SLEWS

CELL = CELLS["JU_BSTTL_NAND2_X1"]
LIBERTY = "build/liberty/jutrack_tt_1p20V_25C.lib"
VDD = 1.2
SLEW = SLEWS[2]
COLUMN = 2                  # load column of the comparison
TOLERANCE = 0.05            # group against the second simulation of one side state


def netlist(cell):
    return f"build/extracted/{cell.name}.spice"


def event(cell, name):
    return next(e for e in cell.events if e.name == name)


def head(cell):
    return spice.header("tt", VDD, 25) + f".include {os.path.abspath(netlist(cell))}\n"


def characterised(tmp_path, name, cell=CELL):
    """Energy groups of every arc of one event at SLEW, as the characteriser makes them."""
    ports = spice.subckt_ports(netlist(cell), cell.name)
    (_, switched, found), = run_event(cell, ports, event(cell, name), head(cell), VDD, tmp_path / "char", [SLEW])
    arcs, _ = measure.event_points(found, switched, cell.loads, VDD, len(SLEWS))
    return {key: points[COLUMN][2] for key, points in arcs.items()}


def window_end(times, index):
    """3 ns after the step, or 50 ps before the next one."""
    return min([times[index][0] + 3e-9] + [t - 50e-12 for t, _ in times[index + 1:]])


def supply_deck(cell, name):
    """One instance through one event, written apart from the characteriser; returns the deck and step times."""
    times, stop = decks.timeline(event(cell, name), SLEW, cell.settle, cell.setup)
    load = cell.loads["S_T"][COLUMN] * 1e-12
    lines = [f"* supply energy of {cell.name} {name}", head(cell),
             f"xdut {' '.join(spice.subckt_ports(netlist(cell), cell.name))} {cell.name}",
             f"vsupply VDD 0 {VDD}", "vground VSS 0 0",
             *(f"c{pin} {pin} 0 {load:g}" for pin in cell.outputs),
             *decks.sources(cell, event(cell, name), SLEW, VDD)[0],
             f".tran 2p {stop:g} 0 10p"]
    for index in event(cell, name).measured:
        start = times[index][0]
        lines.append(f".meas tran supply{index} integ i(vsupply) from={start - 50e-12:g} "
                     f"to={window_end(times, index):g}")
        lines.append(f".meas tran quiet{index} avg i(vsupply) from={start - 250e-12:g} to={start - 50e-12:g}")
    return "\n".join(lines) + "\n.end\n", times


def step_energies(cell, name, times, found):
    """Energy in pJ of each measured step, less the leakage of the 200 ps before it and C V2 of each load it raises."""
    load = cell.loads["S_T"][COLUMN] * 1e-12
    energies = {}
    for index in event(cell, name).measured:
        steps = event(cell, name).steps
        old, new = cell.evaluate(cell.levels(steps[:index])), cell.evaluate(cell.levels(steps[:index + 1]))
        raised = sum(1 for pin in new if new[pin] and not old[pin])
        switched = sum(1 for pin in new if new[pin] != old[pin])
        supply = -found[f"supply{index}"][0] * VDD
        leakage = -found[f"quiet{index}"][0] * VDD * (window_end(times, index) - times[index][0] + 50e-12)
        energies[index] = ((supply - leakage - raised * load * VDD ** 2) * 1e12, switched)
    return energies


def supply_energy(tmp_path, name, cell=CELL):
    text, times = supply_deck(cell, name)
    found = spice.run(text, tmp_path / "plain", "plain")
    return {index: energy for index, (energy, _) in step_energies(cell, name, times, found).items()}


def test_validity_event_splits_evaluation_and_precharge_equally(tmp_path):
    groups = characterised(tmp_path, "A_V_00")
    energies = supply_energy(tmp_path, "A_V_00")
    evaluation = [groups[("A_V", "rise", out, "rise")] for out in ("S_T", "S_V")]
    precharge = [groups[("A_V", "fall", out, "fall")] for out in ("S_T", "S_V")]
    assert len(groups) == 4
    for shares, energy in ((evaluation, energies[3]), (precharge, energies[4])):
        assert shares[0] == pytest.approx(shares[1], rel=1e-9)
        assert sum(shares) == pytest.approx(energy, rel=0.05)


def test_single_output_data_event_against_ngspice(tmp_path):
    groups = characterised(tmp_path, "A_T_B_T")
    energies = supply_energy(tmp_path, "A_T_B_T")
    assert list(groups) == [("A_T", "rise", "S_F", "rise")]
    assert groups[("A_T", "rise", "S_F", "rise")] == pytest.approx(energies[3], rel=0.05)


# S_V POWER GROUPS BY SIDE STATE

def validity_events(cell, pin):
    return [e for e in cell.events if e.name.startswith(pin + "_")]


def simulate_side_states(tmp_path, cell, pin):
    """Second simulation of every side state of a validity pin: {event: (state, {step: (energy, outputs switched)})}."""
    jobs, decks_made = [], []
    for ev in validity_events(cell, pin):
        text, times = supply_deck(cell, ev.name)
        jobs.append((text, tmp_path / cell.name / ev.name, "plain"))
        decks_made.append((ev, times))
    found = spice.pool(jobs)
    out = {}
    for (ev, times), figures in zip(decks_made, found):
        state = {**cell.levels(ev.steps[:-1])}
        out[ev.name] = (state, step_energies(cell, ev.name, times, figures))
    return out


def group_for(groups, state):
    matching = [(when, energy) for when, energy in groups if not when or tables.holds(when, state)]
    if len(matching) != 1:
        raise AssertionError(f"{len(matching)} power groups hold in {state}")
    return matching[0]


def misses(groups, simulated, tolerance=TOLERANCE):
    """Each S_V group at the comparison point against its share of every side state that it covers.

    The share is the whole step's energy where S_V switches alone, half where a data output
    switches with it. Evaluation is the rise group against the rising step, precharge the
    fall group against the falling one.
    """
    found = []
    for name, (state, steps) in simulated.items():
        when, energy = group_for(groups, state)
        for direction, (share, switched) in zip(("rise", "fall"), (steps[k] for k in sorted(steps))):
            expected = share / switched
            value = energy[direction][2][SLEWS.index(SLEW)][COLUMN]
            if abs(value - expected) > tolerance * abs(expected):
                found.append(f"{name} {direction}: group '{when}' {value * 1e3:.2f} fJ, side state "
                             f"{expected * 1e3:.2f} fJ")
    return found


@pytest.mark.parametrize("cell_name", ["JU_BSTTL_NAND2_X1", "JU_STTL_NAND2_X1"])
@pytest.mark.parametrize("pin", ["A_V", "B_V"])
def test_validity_power_groups_against_each_side_state(tmp_path, cell_name, pin):
    cell = CELLS[cell_name]
    groups = tables.power_groups(LIBERTY, cell_name, "S_V", pin)
    simulated = simulate_side_states(tmp_path, cell, pin)
    assert sorted(when for when, _ in groups) == sorted(
        cell.power_when(pin, evaluating) for evaluating in (False, True))
    assert any(steps[min(steps)][1] == 1 for _, steps in simulated.values()), "no side state with S_V alone"
    assert misses(groups, simulated) == []


def test_power_groups_swapped_between_side_states_fail(tmp_path):
    cell = CELLS["JU_BSTTL_NAND2_X1"]
    groups = tables.power_groups(LIBERTY, cell.name, "S_V", "B_V")
    simulated = simulate_side_states(tmp_path, cell, "B_V")
    whens = [when for when, _ in groups]
    swapped = [(when, energy) for when, (_, energy) in zip(reversed(whens), groups)]
    found = misses(swapped, simulated)
    assert len(found) == 2 * len(simulated), found


def test_power_conditions_split_the_legal_states_by_the_outputs():
    """Over every legal data state, a validity edge switches a data output exactly where the group says so."""
    for cell in (CELLS["JU_BSTTL_NAND2_X1"], CELLS["JU_STTL_NAND2_X1"]):
        for code in range(9):
            a, b = code // 3, code % 3
            state = {"A_V": 1, "B_V": 1, "A_T": int(a == 1), "A_F": int(a == 2), "B_T": int(b == 1),
                     "B_F": int(b == 2)}
            outputs = cell.evaluate(state)
            for pin in ("A_V", "B_V"):
                evaluating = tables.holds(cell.power_when(pin, True), state)
                assert evaluating == bool(outputs["S_T"] or outputs["S_F"]), (cell.name, state)
                assert tables.holds(cell.power_when(pin, False), state) is not evaluating


def test_power_groups_split_only_where_both_kinds_of_side_state_are_present():
    from jutrack.char.__main__ import sides_by_power_group
    cell = CELLS["JU_BSTTL_NAND2_X1"]
    table = [[(0.1, 0.05, 0.07)]]
    both = sides_by_power_group(cell, "B_V", {"B_V_00": table, "B_V_none": table, "B_V_11": table})
    assert both == {cell.power_when("B_V", True): {"B_V_00": table, "B_V_11": table},
                    cell.power_when("B_V", False): {"B_V_none": table}}
    assert sides_by_power_group(cell, "B_V", {"B_V_01": table, "B_V_10": table}) == {"": {"B_V_01": table, "B_V_10": table}}
    assert sides_by_power_group(CELLS["JU_INV_X1"], "A", {"A": table}) == {"": {"A": table}}
