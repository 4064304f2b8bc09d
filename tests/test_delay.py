import math
import os

import pytest

from jutrack import spice
from jutrack.benches import delay
from jutrack.char import tables

STUB = "tests/cases/stub_delay"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
OUR_LIB = "build/liberty/jutrack_tt_1p20V_25C.lib"
STUB_LOAD = 12e-15          # 10 fF on each stub output and 2 fF on the next stage's input


def run(tmp_path, capsys, netlist, kit=STUB):
    status = delay.main(["--kit", kit, "tt", "1.2", "25", str(tmp_path), netlist])
    captured = capsys.readouterr()
    printed = {}
    for line in captured.out.splitlines():
        key, value = line.split("=")
        printed[key.strip()] = float(value)
    return status, printed, captured.err


def rc_ps(kohm):
    return kohm * 1e3 * STUB_LOAD * math.log(2) * 1e12


# STUB CHAINS, DELAYS BY HAND

@pytest.fixture(scope="module")
def stub(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stub")
    netlists = [os.path.abspath(f"{STUB}/{cell}.spice") for cell in ("JU_BSTTL_NAND2_X1", "JU_STTL_NAND2_X1")]
    head = spice.header("tt", 1.2, 25) + "".join(f".include {netlist}\n" for netlist in netlists)
    return delay.measure(head, 1.2, folder, netlists, STUB)


@pytest.mark.parametrize("name,kohm", [
    ("bsttl_eval_s_t_ps", 20), ("bsttl_eval_s_f_ps", 30),
    ("bsttl_precharge_s_t_ps", 50), ("bsttl_precharge_s_f_ps", 50),
    ("bsttl_eval_s_v0_ps", 80), ("bsttl_precharge_s_v0_ps", 40),
    ("sttl_eval_s_t_ps", 10), ("sttl_eval_s_f_ps", 40),
    ("sttl_precharge_s_t_ps", 20), ("sttl_precharge_s_f_ps", 20),
    ("sttl_eval_s_v1_ps", 60), ("sttl_precharge_s_v1_ps", 20),
    ("and2_rise_ps", 20), ("and2_fall_ps", 60), ("or2_rise_ps", 30), ("or2_fall_ps", 10),
])
def test_stub_delays_against_rc(stub, name, kohm):
    assert stub[name] == pytest.approx(rc_ps(kohm), rel=0.05)


def test_stub_edges_are_not_swapped(stub):
    assert stub["and2_rise_ps"] < stub["and2_fall_ps"] / 2
    assert stub["or2_rise_ps"] > 2 * stub["or2_fall_ps"]
    assert stub["bsttl_eval_s_t_ps"] < stub["bsttl_precharge_s_t_ps"] / 2
    assert stub["bsttl_eval_s_v0_ps"] > 1.5 * stub["bsttl_precharge_s_v0_ps"]


def test_stub_ratios(stub):
    pair = (rc_ps(20) + rc_ps(60) + rc_ps(30) + rc_ps(10)) / 4
    data = (rc_ps(30) + rc_ps(50)) / 2            # S_F, the slower of the two data outputs
    valid = (rc_ps(80) + rc_ps(40)) / 2
    assert stub["bsttl_nand2_ratio"] == pytest.approx(data / pair, rel=0.05)
    assert stub["bsttl_nand2_validity_ratio"] == pytest.approx(valid / pair, rel=0.05)


def test_stub_ratios_of_the_two_cells(stub):
    pair = (rc_ps(20) + rc_ps(60) + rc_ps(30) + rc_ps(10)) / 4
    sttl_data = (rc_ps(40) + rc_ps(20)) / 2       # S_F again, though STTL's S_T rises faster
    sttl_valid = (rc_ps(60) + rc_ps(20)) / 2
    assert stub["sttl_nand2_ratio"] == pytest.approx(sttl_data / pair, rel=0.05)
    assert stub["sttl_nand2_validity_ratio"] == pytest.approx(sttl_valid / pair, rel=0.05)
    assert stub["bsttl_over_sttl_ratio"] == pytest.approx(40 / 30, rel=0.05)
    assert stub["bsttl_over_sttl_validity_ratio"] == pytest.approx(60 / 40, rel=0.05)


def test_missing_sttl_netlist_fails_the_bench(tmp_path, capsys):
    lone = tmp_path / "lone"
    lone.mkdir()
    (lone / "JU_BSTTL_NAND2_X1.spice").write_text(open(f"{STUB}/JU_BSTTL_NAND2_X1.spice").read())
    status, printed, error = run(tmp_path, capsys, str(lone / "JU_BSTTL_NAND2_X1.spice"))
    assert status == 1 and not printed


# PICKING AND FAILING

def test_worst_data_output_in_both_orders():
    assert delay.worst({"s_t": 300.0, "s_f": 310.0}) == ("s_f", 310.0)
    assert delay.worst({"s_f": 310.0, "s_t": 300.0}) == ("s_f", 310.0)
    assert delay.worst({"s_t": 320.0, "s_f": 310.0}) == ("s_t", 320.0)
    assert delay.worst({"s_f": 310.0, "s_t": 320.0}) == ("s_t", 320.0)


def test_pulse_ramps_forward_from_its_stated_times():
    points = delay.pulse(1e-9, 6e-9, 1.2)
    times = [t for t, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert points[1:] == [(1e-9, 0), (1e-9 + delay.EDGE, 1.2), (6e-9, 1.2), (6e-9 + delay.EDGE, 0)]


def test_every_source_of_the_deck_runs_forward():
    ports = ["A_T", "A_F", "A_V", "B_T", "B_F", "B_V", "S_T", "S_F", "S_V", "VDD", "VSS"]
    kit = {tag: (f"{STUB}/{cell}.spice", ["A", "B", "X", "VDD", "VSS"]) for tag, (cell, _) in delay.KIT_GATES.items()}
    text = delay.deck("* head", 1.2, {tag: ports for tag in delay.CELLS}, kit)
    sources = [line for line in text.splitlines() if "pwl(" in line]
    assert len(sources) == 3 * len(delay.CELLS) + len(delay.KIT_GATES)
    for line in sources:
        times = [float(value) for value in line[line.index("pwl(") + 4:-1].split()[::2]]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), line


def test_missing_measurement_fails():
    kit = [f"{tag}_{side}_{edge}_{point}" for tag in delay.KIT_GATES for side in ("in", "out")
           for edge in ("rise", "fall") for point in ("d", "lo", "hi")]
    found = {key: [1e-9 if "_in_" in key else 2e-9] for key in kit}
    found.update({f"bsttl_av_rise0_{point}": [1e-9] for point in ("d", "lo", "hi")})
    with pytest.raises(spice.SpiceError, match="bsttl_s_f_rise0_d"):
        delay.figures(found)


def test_garbled_netlist_fails_the_bench(tmp_path, capsys):
    status, printed, error = run(tmp_path, capsys, "tests/cases/caps_garbled.spice")
    assert status == 1 and not printed
    assert "no .subckt JU_BSTTL_NAND2_X1" in error


def test_missing_kit_netlist_fails_the_bench(tmp_path, capsys):
    status, printed, error = run(tmp_path, capsys, f"{STUB}/JU_BSTTL_NAND2_X1.spice", kit=str(tmp_path))
    assert status == 1 and not printed
    assert "no netlist" in error


# THE REAL CHAINS AGAINST THE LIBERTY TABLES

@pytest.fixture(scope="module")
def chains(tmp_path_factory):
    netlists = [os.path.abspath(f"build/extracted/{cell}.spice") for cell in ("JU_BSTTL_NAND2_X1", "JU_STTL_NAND2_X1")]
    head = spice.header("tt", 1.2, 25) + "".join(f".include {netlist}\n" for netlist in netlists)
    return delay.measure(head, 1.2, tmp_path_factory.mktemp("chains"), netlists)


def at_chain(lib, cell, pin, related, kind, slew_ps, load_pin):
    load = tables.capacitance(lib, cell, load_pin)
    return tables.interpolate(*tables.table(lib, cell, pin, related, kind), slew_ps / 1000, load) * 1000


def test_or2_edges_against_the_kit_liberty(chains):
    lib = os.path.join(spice.pdk_root(), KIT_LIB)
    rise = at_chain(lib, "sg13g2_or2_1", "X", "A", "cell_rise", chains["or2_in_rise_slew_ps"], "A")
    fall = at_chain(lib, "sg13g2_or2_1", "X", "A", "cell_fall", chains["or2_in_fall_slew_ps"], "A")
    assert chains["or2_rise_ps"] == pytest.approx(rise, rel=0.15)
    assert chains["or2_fall_ps"] == pytest.approx(fall, rel=0.15)
    assert (chains["or2_rise_ps"] < chains["or2_fall_ps"]) == (rise < fall)


@pytest.mark.parametrize("tag,cell", [("bsttl", "JU_BSTTL_NAND2_X1"), ("sttl", "JU_STTL_NAND2_X1")])
@pytest.mark.parametrize("out,load_pin,cycle", [("S_F", "A_F", 0), ("S_T", "A_T", 1)])
def test_triple_track_edges_against_our_liberty(chains, tag, cell, out, load_pin, cycle):
    name = out.lower()
    rise = at_chain(OUR_LIB, cell, out, "A_V", "cell_rise", chains[f"{tag}_a_v_rise{cycle}_slew_ps"], load_pin)
    fall = at_chain(OUR_LIB, cell, out, "A_V", "cell_fall", chains[f"{tag}_a_v_fall{cycle}_slew_ps"], load_pin)
    assert chains[f"{tag}_eval_{name}_ps"] == pytest.approx(rise, rel=0.15)
    assert chains[f"{tag}_precharge_{name}_ps"] == pytest.approx(fall, rel=0.15)
    assert (chains[f"{tag}_eval_{name}_ps"] < chains[f"{tag}_precharge_{name}_ps"]) == (rise < fall)
