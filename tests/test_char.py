import math

import pytest

from jutrack import spice
from jutrack.char import decks, measure
from jutrack.char.__main__ import CharError, main, run_event
from jutrack.char.cells import CELLS, SLEWS, Cell, Event
from jutrack.spice import subckt_ports

RC = "tests/cases/char_rc.spice"
MEM = "tests/cases/char_memory.spice"
LEAK = "tests/cases/char_leak.spice"
VDD = 1.2


def rc_cell(loads):
    return Cell("JU_RC", ["A"], {"Y": ("A", lambda s: s["A"])}, {"Y": loads},
                events=[Event("A", [("A", 1), ("A", 0)], [0, 1])])


def run_rc(tmp_path, loads, slew):
    cell = rc_cell(loads)
    head = spice.header("tt", VDD, 25) + f".include {tmp_path.cwd() / RC}\n"
    text, switched, _ = decks.event_deck(cell, subckt_ports(RC, "JU_RC"), cell.events[0], slew, head, VDD)
    found = spice.run(text, tmp_path, "rc")
    return measure.event_points(found, switched, cell.loads, VDD, len(SLEWS))


def test_rc_delay_and_slew_against_the_hand_calculation(tmp_path):
    """1 kOhm into 100 fF from a 17 ps ramp, close to a step: 50 % after RC ln 2, 20 to 80 % in RC ln 4."""
    loads = [0.1] * len(SLEWS)
    arcs, caps = run_rc(tmp_path, loads, SLEWS[0])
    tau = 1e3 * 100e-15 * 1e9                      # ns
    for direction in ("rise", "fall"):
        delay, slew, _ = arcs[("A", direction, "Y", direction)][0]
        assert delay == pytest.approx(tau * math.log(2), rel=0.03)
        assert slew == pytest.approx(tau * math.log(4), rel=0.03)


def test_rc_energy_and_input_charge_against_cv(tmp_path):
    """The RC stub draws nothing from VDD; its input charges the five loads, C = Q / V."""
    loads = [0.002, 0.004, 0.006, 0.008, 0.010]
    arcs, caps = run_rc(tmp_path, loads, SLEWS[1])
    assert caps[("A", "rise")] == pytest.approx(sum(loads) / len(SLEWS), rel=0.02)
    for k, load in enumerate(loads):
        _, _, energy = arcs[("A", "rise", "Y", "rise")][k]
        # no supply current, so the internal energy is minus the load's CV2
        assert energy == pytest.approx(-load * VDD * VDD, rel=0.02)


@pytest.mark.parametrize("level,microwatts", [(0, 12.0), (1, 13.2)])
def test_leakage_deck_supplies_the_vdd_port_alone(tmp_path, level, microwatts):
    cell = Cell("JU_LEAK", ["A"], {"Y": ("A", lambda s: s["A"])}, {"Y": []})
    head = spice.header("tt", VDD, 25) + f".include {tmp_path.cwd() / LEAK}\n"
    text = decks.leakage_deck(cell, subckt_ports(LEAK, "JU_LEAK"), {"A": level}, head, VDD,
                              cell.evaluate({"A": level}))
    found = spice.run(text, tmp_path, "leak")
    assert measure.get(found, "leak") == pytest.approx(microwatts * 1e-6, rel=0.001)


def test_slowest_side_state_in_both_orders():
    fast = [[(1.0, 0.1, 5.0), (2.0, 0.2, 5.0)]]
    slow = [[(1.5, 0.3, 7.0), (1.8, 0.4, 7.0)]]
    for samples in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        delay, slew, energy, chosen = measure.slowest(samples)
        assert delay == [[1.5, 2.0]]
        assert slew == [[0.3, 0.2]]
        assert chosen == [["slow", "fast"]]


def test_slowest_without_states_fails():
    with pytest.raises(spice.SpiceError):
        measure.slowest({})


def characterise_inverter(tmp_path, netlist=None):
    if netlist is not None:
        (tmp_path / "JU_INV_X1.spice").write_text(netlist)
    return main(["--corner", "tt", "--process", "tt", "--vdd", "1.2", "--temp", "25",
                 "--out", str(tmp_path / "x.lib"), "--cells", "JU_INV_X1",
                 "--netlists", str(tmp_path), "--runs", str(tmp_path / "runs")])


def test_missing_netlist_fails_with_a_message(tmp_path, capsys):
    assert characterise_inverter(tmp_path) == 1
    assert "no netlist" in capsys.readouterr().err


def test_garbled_netlist_fails_with_a_message(tmp_path, capsys):
    assert characterise_inverter(tmp_path, "* not a netlist\n.subckt OTHER A Y VDD VSS\n.ends\n") == 1
    assert "no .subckt JU_INV_X1" in capsys.readouterr().err


def test_failed_ngspice_run_fails_with_a_message(tmp_path, capsys):
    assert characterise_inverter(tmp_path, ".subckt JU_INV_X1 A Y VDD VSS\nxbroken A Y no_such_model\n.ends\n") == 1
    assert "char:" in capsys.readouterr().err


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        main(["--corner", "tt"])
    assert main(["--corner", "tt", "--process", "tt", "--vdd", "1.2", "--temp", "25",
                 "--out", str(tmp_path / "x.lib"), "--cells", "JU_NOKIT_X1"]) == 1


def test_ports_of_a_missing_cell():
    with pytest.raises(spice.SpiceError, match="no .subckt JU_OTHER"):
        subckt_ports(RC, "JU_OTHER")


def test_timing_sense_over_every_state():
    from jutrack.char.__main__ import timing_sense
    from jutrack.char.cells import CELLS
    and2 = Cell("AND", ["A", "B"], {"X": ("A & B", lambda s: s["A"] and s["B"])}, {"X": []})
    xor2 = Cell("XOR", ["A", "B"], {"X": ("A ^ B", lambda s: s["A"] != s["B"])}, {"X": []})
    assert timing_sense(and2, "A", "X") == "positive_unate"
    assert timing_sense(CELLS["JU_INV_X1"], "A", "Y") == "negative_unate"
    assert timing_sense(CELLS["JU_BSTTL_NAND2_X1"], "A_F", "S_T") == "positive_unate"
    with pytest.raises(CharError, match="binate"):
        timing_sense(xor2, "A", "X")


# SETUP DECK AND MEASURED SESSION

def memory_cell():
    return Cell("JU_MEM", ["A", "B"], {"Y": ("A", lambda s: s["A"])}, {"Y": [0.001] * len(SLEWS)},
                events=[Event("A_after_B", [("B", 1), ("A", 1)], [1])], settle=1e-9, setup=0.6e-9)


def delays(points):
    return {key: [(d, s) for d, s, _ in values] for key, values in points.items()}


def test_handover_keeps_the_state_that_the_setup_left(tmp_path):
    """m is at about 0.12 V and still charging when A rises; the split run must see the same m,
    and a state file with m at 0 must read the crossing about 5 ps later (m then charges
    from 0 for the 0.35 ns before A rises)."""
    cell = memory_cell()
    event = cell.events[0]
    head = spice.header("tt", VDD, 25) + f".include {tmp_path.cwd() / MEM}\n"
    ports = subckt_ports(MEM, "JU_MEM")
    text, switched, _ = decks.event_deck(cell, ports, event, SLEWS[2], head, VDD)
    reference, _ = measure.event_points(spice.run(text, tmp_path / "whole", "deck"), switched,
                                        cell.loads, VDD, len(SLEWS))
    (slew, steps, figures), = run_event(cell, ports, event, head, VDD, tmp_path / "split", [SLEWS[2]])
    split, _ = measure.event_points(figures, steps, cell.loads, VDD, len(SLEWS))
    want, got = delays(reference), delays(split)
    for key in want:
        for (d0, s0), (d1, s1) in zip(want[key], got[key]):
            assert abs(d1 - d0) < 0.05e-3 and abs(s1 - s0) < 0.05e-3
    # the same measured session from a state with m discharged must read another delay
    state = tmp_path / "split" / "setup" / "state.ic"
    lines = [line if "x0.m)" not in line else line.split("=")[0] + "= 0" for line in state.read_text().splitlines()]
    state.write_text("\n".join(lines) + "\n")
    text, steps = decks.measured_deck(cell, ports, event, head, VDD, state, [SLEWS[2]])
    wrong, _ = measure.event_points(measure.runs(spice.run(text, tmp_path / "wrong", "deck"), 1)[0],
                                    steps[0], cell.loads, VDD, len(SLEWS))
    assert delays(wrong)[("A", "rise", "Y", "rise")][0][0] - want[("A", "rise", "Y", "rise")][0][0] > 3e-3


def test_a_setup_that_leaves_no_state_fails(tmp_path, monkeypatch):
    cell = memory_cell()
    head = spice.header("tt", VDD, 25) + f".include {tmp_path.cwd() / MEM}\n"
    silent = decks.setup_deck
    monkeypatch.setattr(decks, "setup_deck", lambda *args: silent(*args).replace("wrnodev", "echo"))
    with pytest.raises(CharError, match="no node voltages"):
        run_event(cell, subckt_ports(MEM, "JU_MEM"), cell.events[0], head, VDD, tmp_path, [SLEWS[0]])


def test_handover_times():
    inverter = CELLS["JU_INV_X1"]
    assert decks.handover(inverter, inverter.events[0]) == 0.0
    cell = CELLS["JU_BSTTL_NAND2_X1"]
    event = next(e for e in cell.events if e.name == "A_T_B_F")
    times, _ = decks.timeline(event, SLEWS[4], cell.settle, cell.setup)
    assert decks.handover(cell, event) == pytest.approx(times[3][0] - decks.HANDOVER, abs=1e-15)
    late = Cell("JU_MEM", ["A", "B"], {"Y": ("A", lambda s: s["A"])}, {"Y": []},
                events=[Event("B_after_A", [("A", 1), ("B", 1), ("B", 0)], [0, 2])])
    with pytest.raises(ValueError, match="unmeasured step after a measured one"):
        decks.handover(late, late.events[0])
    short = Cell("JU_MEM", ["A", "B"], {"Y": ("A", lambda s: s["A"])}, {"Y": []},
                 events=[Event("A_after_B", [("B", 1), ("A", 1)], [1])], setup=0.3e-9)
    with pytest.raises(ValueError, match="before the setup's last ramp ends"):
        decks.handover(short, short.events[0])


def test_state_file_must_match_the_event():
    cell = memory_cell()
    ports = ["A", "B", "Y", "VDD", "VSS"]
    with pytest.raises(ValueError, match="no state file"):
        decks.measured_deck(cell, ports, cell.events[0], "", VDD, None)
    inverter = CELLS["JU_INV_X1"]
    with pytest.raises(ValueError, match="state file"):
        decks.measured_deck(inverter, ["A", "Y", "VDD", "VSS"], inverter.events[0], "", VDD, "state.ic")
    with pytest.raises(ValueError, match="lower-case"):
        decks.setup_deck(cell, ports, cell.events[0], "", VDD, "State.ic")


def test_each_further_slew_alters_only_the_measured_source():
    cell = memory_cell()
    text, steps = decks.measured_deck(cell, ["A", "B", "Y", "VDD", "VSS"], cell.events[0], "", VDD, "/x/state.ic")
    alters = [line.split()[1] for line in text.splitlines() if line.startswith("alter")]
    assert alters == ["@vA[pwl]"] * (len(SLEWS) - 1)
    assert len([line for line in text.splitlines() if line.startswith("tran ")]) == len(SLEWS) == len(steps)
    assert "vB B 0 pwl(0 1.2)" in text


def test_shifted_sources_start_from_the_level_at_the_handover():
    points = [(0.0, 0.0), (0.2e-9, 0.0), (0.22e-9, 1.2), (1.0e-9, 1.2), (1.1e-9, 0.0)]
    assert decks.shifted(points, 0.5e-9) == [(0.0, 1.2), (pytest.approx(0.5e-9), 1.2), (pytest.approx(0.6e-9), 0.0)]
    assert decks.shifted(points, 0.1e-9)[0] == (0.0, 0.0)


def test_figures_split_by_run():
    runs = measure.runs({"d3": [1.0, 2.0], "e3": [5.0, 4.0]}, 2)
    assert runs == [{"d3": [1.0], "e3": [5.0]}, {"d3": [2.0], "e3": [4.0]}]
    with pytest.raises(spice.SpiceError, match="printed 1 times in 2 runs"):
        measure.runs({"d3": [1.0, 2.0], "e3": [5.0]}, 2)


# AGAINST THE WHOLE PROTOCOL IN ONE TRANSIENT, ON THE EXTRACTED BALANCED CELL

EXTRACTED = "build/extracted/JU_BSTTL_NAND2_X1.spice"


@pytest.mark.parametrize("name", ["A_V_01", "A_T_B_F"])
def test_split_decks_against_the_whole_protocol(tmp_path, name):
    """One validity event (evaluation and precharge) and one data event, at 80 ps, every load:
    delay and slew within 0.5 ps and energy within 1 %, as the budget work asks of a cheaper method.
    The 30 ps run before it makes the 80 ps run one that alters its source."""
    cell = CELLS["JU_BSTTL_NAND2_X1"]
    event = next(e for e in cell.events if e.name == name)
    ports = subckt_ports(EXTRACTED, cell.name)
    head = spice.header("tt", VDD, 25) + f".include {tmp_path.cwd() / EXTRACTED}\n"
    text, switched, _ = decks.event_deck(cell, ports, event, SLEWS[2], head, VDD)
    reference, _ = measure.event_points(spice.run(text, tmp_path / "whole", "deck"), switched,
                                        cell.loads, VDD, len(SLEWS))
    runs = run_event(cell, ports, event, head, VDD, tmp_path / "split", SLEWS[1:3])
    slew, steps, figures = runs[1]
    assert slew == SLEWS[2]
    split, _ = measure.event_points(figures, steps, cell.loads, VDD, len(SLEWS))
    assert sorted(split) == sorted(reference)
    kinds = {edge for _, edge, _, _ in reference}
    assert kinds == ({"rise", "fall"} if name.startswith("A_V") else {"rise"})
    for key, points in reference.items():
        for (d0, s0, e0), (d1, s1, e1) in zip(points, split[key]):
            assert abs(d1 - d0) < 0.5e-3, key
            assert abs(s1 - s0) < 0.5e-3, key
            assert abs(e1 - e0) < 0.01 * abs(e0), key


# SABL PROTOCOL

def test_sabl_events_switch_one_output_each():
    cell = CELLS["JU_SABL_AND2_X1"]
    for event in cell.events:
        for index in event.measured:
            before = cell.evaluate(cell.levels(event.steps[:index]))
            after = cell.evaluate(cell.levels(event.steps[:index + 1]))
            assert sum(before[pin] != after[pin] for pin in before) == 1, (event.name, index)


def test_sabl_side_states_of_the_clock():
    """CLK raises S_T in the class A_T & B_T only, and S_F wherever B_F is set or A_F with B_T,
    including B_F with A not yet set."""
    cell = CELLS["JU_SABL_AND2_X1"]
    sides = sorted(event.side for event in cell.events if event.name.startswith("CLK_"))
    assert sides == ["A_F & B_F", "A_F & B_T", "A_T & B_F", "A_T & B_T", "B_F"]


def test_sabl_half_set_input_leaves_s_f_low():
    cell = CELLS["JU_SABL_AND2_X1"]
    assert cell.evaluate({"A_T": 0, "A_F": 1, "B_T": 0, "B_F": 0, "CLK": 1}) == {"S_T": 0, "S_F": 0}
    assert cell.evaluate({"A_T": 0, "A_F": 0, "B_T": 0, "B_F": 1, "CLK": 1}) == {"S_T": 0, "S_F": 1}


def test_sabl_leakage_deck_sets_the_sense_nodes():
    cell = CELLS["JU_SABL_AND2_X1"]
    state = {"A_T": 1, "A_F": 0, "B_T": 1, "B_F": 0, "CLK": 1}
    assert cell.settled(state) == {"n1": 1, "n2": 0}
    ports = ["A_T", "A_F", "B_T", "B_F", "CLK", "S_T", "S_F", "VDD", "VSS"]
    text = decks.leakage_deck(cell, ports, {"A_T": 1, "B_T": 1, "CLK": 1}, "", VDD,
                              cell.evaluate(state), cell.settled(state))
    nodeset = next(line for line in text.splitlines() if line.startswith(".nodeset"))
    assert "v(x0.n1)=1.2" in nodeset and "v(x0.n2)=0" in nodeset and "v(S_T_0)=1.2" in nodeset


def test_sabl_evaluated_state_leaks_like_a_static_gate(tmp_path):
    """With its sense nodes set, the operating point is the decided state: a few hundred pW
    at tt. With both sense nodes half way, both sides of the amplifier conduct, tens of uW."""
    netlist = "build/extracted/JU_SABL_AND2_X1.spice"
    cell = CELLS["JU_SABL_AND2_X1"]
    state = {"A_T": 1, "A_F": 0, "B_T": 1, "B_F": 0, "CLK": 1}
    head = spice.header("tt", VDD, 25) + f".include {tmp_path.cwd() / netlist}\n"
    text = decks.leakage_deck(cell, subckt_ports(netlist, cell.name), {"A_T": 1, "B_T": 1, "CLK": 1}, head, VDD,
                              cell.evaluate(state), cell.settled(state))
    assert 0 < measure.get(spice.run(text, tmp_path, "leak"), "leak") < 2e-9
