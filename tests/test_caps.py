import os
import shutil
import subprocess

import pytest

from jutrack.views import caps

CASE = "tests/cases/caps_case.spice"
GARBLED = "tests/cases/caps_garbled.spice"


def test_hand_sum_counts_coupling_once_on_each_net():
    found = caps.capacitors(CASE)
    assert caps.net_capacitance(found, "n1") == pytest.approx(3e-15)
    assert caps.net_capacitance(found, "N2") == pytest.approx(4e-15)


def test_difference_sign_follows_the_order():
    rows = caps.table(CASE, [("n1", "n2"), ("n2", "n1")])
    assert rows[0][4] == pytest.approx(-1e-15)
    assert rows[1][4] == pytest.approx(1e-15)


def test_spice_suffixes():
    assert caps.spice_number("2f") == pytest.approx(2e-15)
    assert caps.spice_number("1.5p") == pytest.approx(1.5e-12)
    assert caps.spice_number("3meg") == pytest.approx(3e6)
    assert caps.spice_number("4e-16") == pytest.approx(4e-16)


def test_missing_net_fails():
    with pytest.raises(caps.CapsError, match="no capacitor on net s_t"):
        caps.net_capacitance(caps.capacitors(CASE), "S_T")


def test_garbled_value_fails():
    with pytest.raises(caps.CapsError, match="not a number"):
        caps.capacitors(GARBLED)


def test_netlist_without_subckt_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text("C1 a b 1f\n")
    with pytest.raises(caps.CapsError, match="no .subckt"):
        caps.capacitors(str(bare))


def test_missing_file_fails_from_the_command_line(tmp_path, capsys):
    assert caps.main([str(tmp_path / "none.spice"), "n1:n2"]) == 1
    assert "caps:" in capsys.readouterr().err


def test_sum_agrees_with_charge_in_ngspice(tmp_path):
    """Second method: ramp n1 with every other net at 0 V, C = Q / V."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    deck = tmp_path / "charge.sp"
    body = [line for line in open(CASE) if line.startswith(("C", "c", "+"))]
    deck.write_text(
        "* charge on n1\n" + "".join(body) +
        "vn1 n1 0 pwl(0 0 1n 1)\nvn2 n2 0 0\nvvss VSS 0 0\n"
        ".tran 10p 1n\n.control\nrun\nmeas tran q integ i(vn1) from=0 to=1n\nprint q\n.endc\n.end\n")
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, env={**os.environ, "SPICE_NO_DATASEEK": "1"})
    lines = [line for line in result.stdout.splitlines() if line.strip().startswith("q =")]
    assert lines, result.stdout + result.stderr
    charge = abs(float(lines[-1].split("=")[1]))
    measured = charge / 1.0
    assert measured == pytest.approx(caps.net_capacitance(caps.capacitors(CASE), "n1"), rel=0.01)
