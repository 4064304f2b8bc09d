from pathlib import Path

import pytest

from jutrack import spice
from jutrack.benches import decision

CASE = Path("tests/cases/decision_cell.spice")
VDD = 1.2


def stand_in(tmp_path, low=0.0, high=0.0, win=1.0):
    text = CASE.read_text().replace("GLOW=0 GHIGH=0 WIN=1", f"GLOW={low} GHIGH={high} WIN={win}")
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def run(tmp_path, netlist, hold=False, sense=False):
    head = spice.header("tt", VDD, 25) + f".include {netlist.resolve()}\n"
    found = spice.run(decision.deck(head, VDD, hold), tmp_path / "run", "decision")
    return decision.droops(found, VDD, hold) if sense else decision.peaks(found, VDD, hold)


# ARITHMETIC

def test_peak_in_percent_of_vdd():
    found = {f"low{k}": [0.012 * (k + 1)] for k in range(4)} | {f"high{k}": [1.19] for k in range(4)}
    assert decision.peaks(found, VDD) == pytest.approx([1.0, 2.0, 3.0, 4.0])


def test_missing_measurement_fails():
    found = {f"low{k}": [0.0] for k in range(4)} | {f"high{k}": [1.2] for k in range(3)}
    with pytest.raises(spice.SpiceError, match="high3"):
        decision.peaks(found, VDD)


def test_undecided_class_fails():
    found = {f"low{k}": [0.0] for k in range(4)} | {f"high{k}": [1.2] for k in range(4)}
    found["high2"] = [1.0]
    with pytest.raises(spice.SpiceError, match="did not decide"):
        decision.peaks(found, VDD)


def test_droop_in_percent_of_vdd():
    found = {f"sense{k}": [1.2 - 0.12 * k] for k in range(4)}
    assert decision.droops(found, VDD) == pytest.approx([0.0, 10.0, 20.0, 30.0])


def test_missing_sense_measurement_fails():
    with pytest.raises(spice.SpiceError, match="sense1"):
        decision.droops({"sense0": [1.2]}, VDD)


def test_losing_output_of_each_class():
    assert [decision.losing(a, b) for a, b in decision.CLASSES] == ["S_T", "S_T", "S_T", "S_F"]


# BENCH ON A BEHAVIOURAL STAND-IN

def test_clean_stand_in_reads_zero(tmp_path):
    assert max(run(tmp_path, stand_in(tmp_path))) == pytest.approx(0.0, abs=1e-3)


def test_peak_just_past_the_bound_reads_past_it(tmp_path):
    found = run(tmp_path, stand_in(tmp_path, low=0.101))
    assert found[0] == pytest.approx(10.1, abs=0.01)
    assert max(found) > 10


@pytest.mark.parametrize("low, high", [(0.09, 0.03), (0.03, 0.09)])
def test_worst_class_in_either_order(tmp_path, low, high):
    found = run(tmp_path, stand_in(tmp_path, low=low, high=high))
    assert found[0] == pytest.approx(100 * low, abs=0.01)
    assert found[3] == pytest.approx(100 * high, abs=0.01)
    assert max(found) == pytest.approx(9.0, abs=0.01)


def test_weak_winner_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="did not decide"):
        run(tmp_path, stand_in(tmp_path, win=0.8))


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError, match="no netlist"):
        decision.setup(decision.CELL, ["tt", "1.2", "25", str(tmp_path), str(tmp_path / "none.spice")])


def test_droop_of_the_losing_sense_node(tmp_path):
    """The stand-in's sense nodes are the outputs' complements, so each droop is its peak."""
    found = run(tmp_path, stand_in(tmp_path, low=0.05, high=0.07), sense=True)
    assert found[0] == pytest.approx(5.0, abs=0.01)
    assert found[3] == pytest.approx(7.0, abs=0.01)


def test_hold_reads_the_late_decision(tmp_path):
    found = run(tmp_path, stand_in(tmp_path, high=0.04), hold=True)
    assert found == pytest.approx([0.0, 4.0], abs=0.01)
