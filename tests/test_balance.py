import pytest

from jutrack.benches import balance
from jutrack.views import caps

CASE = "tests/cases/balance_case.spice"


def test_hand_differences():
    found = balance.differences(CASE)
    assert found["n1_n2_ff"] == pytest.approx(0.3)
    assert found["s_t_s_f_ff"] == pytest.approx(0.02)


def test_difference_is_the_same_in_both_orders(monkeypatch):
    forward = balance.differences(CASE)
    monkeypatch.setattr(balance, "PAIRS", {"n1_n2_ff": ("n2", "n1"), "s_t_s_f_ff": ("S_F", "S_T")})
    assert balance.differences(CASE) == pytest.approx(forward)


def test_missing_net_fails(tmp_path):
    netlist = tmp_path / "no_s_f.spice"
    netlist.write_text(".subckt CASE n1 n2 S_T VSS\nC1 n1 VSS 1f\nC2 n2 VSS 1f\nC3 S_T VSS 1f\n.ends CASE\n")
    with pytest.raises(caps.CapsError, match="no capacitor on net s_f"):
        balance.differences(str(netlist))


def test_garbled_netlist_fails_from_the_command_line(capsys):
    assert balance.main(["tests/cases/caps_garbled.spice"]) == 1
    assert "balance: not a number" in capsys.readouterr().err


def test_no_netlist_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert balance.main([]) == 1
    assert "balance: no netlist" in capsys.readouterr().err


def test_prints_both_figures(capsys):
    assert balance.main([CASE]) == 0
    assert capsys.readouterr().out.split() == ["n1_n2_ff", "=", "0.3000", "s_t_s_f_ff", "=", "0.0200"]
