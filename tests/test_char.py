import math

import pytest

from jutrack import spice
from jutrack.char import decks, measure
from jutrack.char.__main__ import CharError, main
from jutrack.char.cells import SLEWS, Cell, Event
from jutrack.spice import subckt_ports

RC = "tests/cases/char_rc.spice"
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
