import math
import re
from pathlib import Path

import pytest

from jutrack import spice
from jutrack.views import nodecap

RC = "tests/cases/nodecap_rc.spice"
HAND = "tests/cases/nodecap_hand.spice"
GARBLED = "tests/cases/nodecap_garbled.spice"
NO_N2 = "tests/cases/caps_no_n2.spice"
JUNCTION = "tests/cases/nodecap_junction.spice"
VDD = 1.2
EPS0 = 8.8541878128e-12
UNIT = 1e-6                 # PSP's reference length and width, LEN and WEN


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    out = {}
    for cell in ("NODECAP_RC", "NODECAP_RC2"):
        found = spice.run(nodecap.deck(RC, cell, "n1"), folder / cell, "nodecap")
        out[cell] = (found, nodecap.capacitance(found, nodecap.RAMP, VDD, cell))
    return out


def test_conduction_is_taken_out(rc):
    found, value = rc["NODECAP_RC"]
    assert value * 1e15 == pytest.approx(5.0, rel=0.01)
    # the ramp alone sees the resistor's charge on top, as much again
    assert -found["qramp"][-1] / VDD * 1e15 == pytest.approx(10.0, rel=0.02)


def test_doubled_capacitor_gives_twice_the_value(rc):
    assert rc["NODECAP_RC2"][1] / rc["NODECAP_RC"][1] == pytest.approx(2.0, rel=0.01)


def step_junction_ff(swing):
    """Whole-node capacitance in fF of the junction case over a reverse swing."""
    cjo, vj = 5.0, 0.7
    return 2 * cjo * vj * (math.sqrt(1 + swing / vj) - 1) / swing


def test_default_supply_reads_a_junction_at_1v2(tmp_path):
    # the junction's capacitance falls with bias, so each supply gives its own value
    default = nodecap.measure(JUNCTION, "NODECAP_JUNCTION", "n1", tmp_path / "default")
    double = nodecap.measure(JUNCTION, "NODECAP_JUNCTION", "n1", tmp_path / "double", vdd=2.4)
    assert default * 1e15 == pytest.approx(step_junction_ff(1.2), rel=0.01)
    assert double * 1e15 == pytest.approx(step_junction_ff(2.4), rel=0.01)


# MODEL PARAMETERS FROM THE KIT
def models():
    return Path(spice.pdk_root(), spice.KIT, spice.MODELS)


def corner(process):
    text = (models() / "cornerMOSlv.lib").read_text()
    block = re.search(rf"^\.LIB mos_{process}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I).group(1)
    return {name: float(value) for name, value in re.findall(r"\.param\s+(\w+)\s*=\s*(\S+)", block)}


def psp(model, names, scope):
    """Parameters of a .model card in sg13g2_moslv_parm.lib, quoted expressions evaluated in scope."""
    lines = (models() / "sg13g2_moslv_parm.lib").read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.split()[:2] == [".model", model])
    card = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        card += " " + line[1:]
    found = {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", card)}
    return {name: float(eval(found[name].strip("'"), {"__builtins__": {}}, scope)) for name in names}


NAMES = ["toxo", "toxovo", "epsroxo", "lap", "wot", "dlq", "dwq", "lov", "cfrw", "cgbovl",
         "lvaro", "lvarl", "lvarw", "wvaro", "wvarl", "wvarw",
         "cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat"]


def kit(process="tt"):
    # the extracted devices carry pre_layout=0, and every device here has one finger
    scope = {**corner(process), "pre_layout": 0, "ng": 1, "rfmode": 0}
    return {kind: psp(f"sg13g2_lv_{kind}_psp", NAMES, scope) for kind in ("nmos", "pmos")}


# HAND SUM
def geometry(m, w, l):
    shift_l = m["lvaro"] * (1 + m["lvarl"] * UNIT / l) * (1 + m["lvarw"] * UNIT / w)
    shift_w = m["wvaro"] * (1 + m["wvarl"] * UNIT / l) * (1 + m["wvarw"] * UNIT / w)
    wcv = w + shift_w + m["dwq"]
    lcv = l + shift_l + m["dlq"]
    return wcv, wcv - 2 * m["wot"], lcv, lcv - 2 * m["lap"], w + shift_w - 2 * m["wot"]


def junction(m, w, l, area, perimeter):
    """Drain junction charge over a reverse swing of VDD, over VDD (JUNCAP2, swjuncap=3)."""
    junction_width = geometry(m, w, l)[4]
    parts = {"bot": area, "sti": perimeter - junction_width, "gat": junction_width}
    charge = 0.0
    for part, size in parts.items():
        zero_bias, built_in, grading = m["cjor" + part], m["vbir" + part], m["p" + part]
        charge += size * zero_bias * built_in / (1 - grading) * ((1 + VDD / built_in) ** (1 - grading) - 1)
    return charge / VDD


def gate_edge(m, w, l):
    """Overlap and outer fringe of one side of the gate."""
    wcv, wecv, *_ = geometry(m, w, l)
    return EPS0 * m["epsroxo"] * wecv * m["lov"] / m["toxovo"] + m["cfrw"] * wcv / UNIT


def gate(m, w, l):
    """Gate of an inverter device whose output is held.

    The channel is inverted over about half of the swing (the nmos above its threshold, the
    pmos below VDD less its own), so the intrinsic Cox*W*L counts half.
    """
    _, wecv, lcv, lecv, _ = geometry(m, w, l)
    intrinsic = EPS0 * m["epsroxo"] * wecv * lecv / m["toxo"]
    return intrinsic / 2 + 2 * gate_edge(m, w, l) + m["cgbovl"] * lcv / UNIT


def test_hand_sum_of_drains_gates_and_wire(tmp_path):
    n, p = kit()["nmos"], kit()["pmos"]
    hand = (1e-15
            + junction(n, 1e-6, 0.13e-6, 0.34e-12, 2.68e-6) + gate_edge(n, 1e-6, 0.13e-6)
            + junction(p, 0.95e-6, 0.13e-6, 0.323e-12, 2.58e-6) + gate_edge(p, 0.95e-6, 0.13e-6)
            + gate(n, 0.5e-6, 0.13e-6) + gate(p, 0.95e-6, 0.13e-6))
    measured = nodecap.whole_node(HAND, "NODECAP_HAND", ["n1"], tmp_path)["n1"]
    # 25 %: the hand sum leaves out the bias dependence of the overlaps and the pmos in
    # saturation (7 % low at tt), while a factor of 2 in the measurement lands far outside
    assert measured * 1e15 == pytest.approx(hand * 1e15, rel=0.25)


# FAILURES
def test_missing_node_fails(tmp_path):
    with pytest.raises(nodecap.NodeError, match="no net n7"):
        nodecap.whole_node(RC, "NODECAP_RC", ["n7"], tmp_path)


def test_bias_net_missing_from_the_cell_fails(tmp_path):
    with pytest.raises(nodecap.NodeError, match="no net n2"):
        nodecap.whole_node(NO_N2, "CAPS_NO_N2", ["n1"], tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(nodecap.NodeError, match="no netlist"):
        nodecap.whole_node("tests/cases/nodecap_none.spice", "NODECAP_RC", ["n1"], tmp_path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(nodecap.NodeError, match="no .subckt NODECAP_NONE"):
        nodecap.whole_node(RC, "NODECAP_NONE", ["n1"], tmp_path)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(nodecap.NodeError, match="NODECAP_HAND has no .ends"):
        nodecap.whole_node(GARBLED, "NODECAP_HAND", ["n1"], tmp_path)


def test_missing_measurement_fails():
    with pytest.raises(nodecap.NodeError, match="qdc"):
        nodecap.capacitance({"qramp": [-6e-15]}, nodecap.RAMP, VDD, "case")


def test_negative_capacitance_fails():
    conduction = -7e-15 * VDD / nodecap.RAMP
    with pytest.raises(nodecap.NodeError, match="not positive"):
        nodecap.capacitance({"qramp": [-6e-15], "qdc": [conduction]}, nodecap.RAMP, VDD, "case")
