import math
import tomllib

import pytest

from jutrack.char.cells import TRIPLE_LOADS

from jutrack import spice
from jutrack.benches import keeper, vmargin
from jutrack.benches.protocol import Cycle, sources

NETLIST = "build/extracted/JU_BSTTL_NAND2_X1.spice"
VDD = 1.2


# MEASUREMENT ARITHMETIC

def test_margin_is_validity_less_data():
    assert vmargin.margins({"data0": [1.00e-9], "valid0": [1.05e-9]}, 1) == pytest.approx([50.0])


def test_validity_first_gives_a_negative_margin():
    assert vmargin.margins({"data0": [1.05e-9], "valid0": [1.00e-9]}, 1) == pytest.approx([-50.0])


def test_missing_measurement_fails():
    with pytest.raises(spice.SpiceError, match="valid0"):
        vmargin.margins({"data0": [1e-9]}, 1)


def test_keeper_figures_by_hand():
    found = {"threshold": [0.6], "vrise0": [1.0e-9], "write0": [1.1e-9], "vfall0": [2.0e-9],
             "release0": [2.15e-9], "held1": [1.14]}
    out = keeper.figures(found, 1, 2, VDD)
    assert out["write_ps"] == pytest.approx([100.0])
    assert out["release_ps"] == pytest.approx([150.0])
    assert out["hold_droop_pct"] == pytest.approx([5.0])


def test_keeper_missing_measurement_fails():
    with pytest.raises(spice.SpiceError, match="release0"):
        keeper.figures({"threshold": [0.6], "vrise0": [1e-9], "write0": [1e-9], "vfall0": [2e-9]}, 1, 1, VDD)


def test_late_data_rises_after_the_last_validity_input():
    cycle = Cycle(1, 1, late_data=True)
    text, _ = sources([cycle], VDD)
    rise = {line.split()[0][1:]: float(line.split()[5]) for line in text.splitlines() if len(line.split()) > 5}
    assert rise["A_T"] == pytest.approx(max(rise["A_V"], rise["B_V"]) + Cycle.LATE)
    assert rise["A_T"] > max(rise["A_V"], rise["B_V"])


def test_protocol_orders_the_validity_inputs():
    text, stop = sources([Cycle(1, 0, first="B_V")], VDD)
    a_v = next(line for line in text.splitlines() if line.startswith("vA_V"))
    b_v = next(line for line in text.splitlines() if line.startswith("vB_V"))
    assert float(b_v.split()[5]) < float(a_v.split()[5])
    assert stop == pytest.approx(3e-9)


# STUB CELLS THROUGH THE WHOLE BENCH

def test_stub_with_validity_first_reports_negative_margins(tmp_path, capsys):
    status = vmargin.main(["tt", "1.2", "25", str(tmp_path), "tests/cases/stub_validity_first.spice"])
    assert status == 0
    values = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()
              if line.startswith("bsttl_nand2_ps")]
    assert len(values) == 8 and max(values) < -50


def test_stub_without_validity_fails_the_bench(tmp_path):
    assert vmargin.main(["tt", "1.2", "25", str(tmp_path), "tests/cases/stub_no_validity.spice"]) == 1


def test_unknown_cell_fails_the_bench(tmp_path, capsys):
    status = vmargin.main(["--cell", "JU_NONE_X1", "tt", "1.2", "25", str(tmp_path),
                           "tests/cases/stub_validity_first.spice"])
    assert status == 1
    assert "no vmargin figure for JU_NONE_X1" in capsys.readouterr().err


def test_netlist_without_the_second_cell_fails_the_bench(tmp_path, capsys):
    status = vmargin.main(["--cell", "JU_BSTTL_NAND2_X1", "--cell", "JU_STTL_NAND2_X1", "tt", "1.2", "25",
                           str(tmp_path), "tests/cases/stub_validity_first.spice"])
    assert status == 1
    assert not [line for line in capsys.readouterr().out.splitlines() if line.startswith("sttl_nand2_ps")]


def test_missing_netlist_fails_the_bench(tmp_path):
    assert keeper.main(["tt", "1.2", "25", str(tmp_path), str(tmp_path / "none.spice")]) == 1


# SECOND SIMULATIONS, WRITTEN APART FROM THE BENCHES

# class A = 0, B = 0 at tt: rails at 0.2 ns, A_V at 0.6 ns, B_V last at 0.8 ns
CLASS_00 = f"""
xdut A_T A_F A_V B_T B_F B_V S_T S_F S_V VDD VSS JU_BSTTL_NAND2_X1
vvdd VDD 0 1.2
vvss VSS 0 0
vat A_T 0 0
vbt B_T 0 0
vaf A_F 0 pwl(0 0 0.2n 0 0.25n 1.2)
vbf B_F 0 pwl(0 0 0.2n 0 0.25n 1.2)
vav A_V 0 pwl(0 0 0.6n 0 0.65n 1.2)
vbv B_V 0 pwl(0 0 0.8n 0 0.85n 1.2)
cst S_T 0 {vmargin.DATA_LOAD}
csf S_F 0 {vmargin.DATA_LOAD}
"""

def independent(tmp_path, body, name):
    deck = f"* {name}\n{spice.header('tt', VDD, 25)}.include {tmp_path.cwd() / NETLIST}\n{body}\n.end\n"
    return spice.run(deck, tmp_path / name, name)


def test_vmargin_of_one_class_from_a_plain_transient(tmp_path):
    body = CLASS_00 + f"""
csv S_V 0 {vmargin.VALID_LOAD}
.tran 1p 2.5n
.meas tran margin trig v(S_T) val=0.6 rise=1 targ v(S_V) val=0.6 rise=1
"""
    plain = independent(tmp_path, body, "plain")["margin"][0] * 1e12
    bench = vmargin.measure(spice.header("tt", VDD, 25) + f".include {tmp_path.cwd() / NETLIST}\n",
                            VDD, tmp_path / "bench")["bsttl_nand2_ps"][0]
    assert bench == pytest.approx(plain, abs=1.0)


def test_keeper_write_from_a_plain_transient(tmp_path):
    threshold = independent(tmp_path, """
xdut A_T A_F A_V B_T B_F B_V S_T S_F S_V VDD VSS JU_BSTTL_NAND2_X1
vvdd VDD 0 1.2
vvss VSS 0 0
vat A_T 0 1.2
vaf A_F 0 0
vbt B_T 0 1.2
vbf B_F 0 0
vav A_V 0 1.2
vbv B_V 0 1.2
vn xdut.n2 0 0
cst S_T 0 30f
.dc vn 0 1.2 0.0005
.meas dc vm find v(xdut.n2) when v(S_T)=v(xdut.n2)
""", "threshold")["vm"][0]
    body = CLASS_00 + f"""
.tran 1p 2.5n
.meas tran write trig v(xdut.v) val=0.6 rise=1 targ v(xdut.n2) val={threshold} fall=1
"""
    plain = independent(tmp_path, body, "write")["write"][0] * 1e12
    bench = keeper.measure(spice.header("tt", VDD, 25) + f".include {tmp_path.cwd() / NETLIST}\n",
                           VDD, tmp_path / "bench")
    assert bench["threshold_v"][0] == pytest.approx(threshold, abs=0.002)
    assert bench["write_ps"][0] == pytest.approx(plain, abs=1.0)


def test_load_slack_takes_the_largest_charge_in_both_orders():
    for charges in ([-3e-15] * 7 + [-6e-15], [-6e-15] + [-3e-15] * 7):
        pin, slack = vmargin.load_slack({"charge": charges}, VDD)
        assert pin == pytest.approx(5.0)
        assert slack == pytest.approx((vmargin.DATA_LOAD - 4 * 5e-15 - vmargin.WIRE) * 1e15)


def test_load_slack_without_every_charge_fails():
    with pytest.raises(spice.SpiceError, match="charge"):
        vmargin.load_slack({"charge": [-3e-15] * 7}, VDD)


def test_vmargin_deck_measures_every_data_input_in_both_states():
    text, _ = vmargin.deck("JU_BSTTL_NAND2_X1", "* head", VDD)
    measured = [line.split()[4] for line in text.splitlines() if line.startswith("meas tran charge")]
    assert sorted(measured) == sorted(f"i(v{pin})" for pin in vmargin.DATA_PINS for _ in range(2))


def test_max_capacitance_is_the_vmargin_load():
    assert max(TRIPLE_LOADS) * 1e-12 == pytest.approx(vmargin.DATA_LOAD)


def test_run_of_a_broken_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("* broken\nr1 a\n.tran 1p 1n\n.end\n", tmp_path, "broken")


# KEEPER HOLD ON A STUB WHOSE n1 DIPS AND RECOVERS

KEEPER_STUB = "tests/cases/stub_keeper.spice"


def keeper_stub(tmp_path, dip=None, drop=None):
    text = open(KEEPER_STUB).read()
    if dip is not None:
        text = text.replace("dip=0.3", f"dip={dip}")
    if drop is not None:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop)) + "\n"
    path = tmp_path / "stub.spice"
    path.write_text(text)
    return path


def hold_droops(tmp_path, capsys, netlist):
    status = keeper.main(["tt", "1.2", "25", str(tmp_path / "run"), str(netlist)])
    values = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()
              if line.startswith("hold_droop_pct")]
    return status, values


def test_hold_is_taken_at_the_dip_not_at_the_end(tmp_path, capsys):
    status, values = hold_droops(tmp_path, capsys, keeper_stub(tmp_path))
    assert status == 0
    assert values == pytest.approx([30.0, 30.0], abs=0.1)


@pytest.mark.parametrize("dip,held", [(0.102, False), (0.098, True)])
def test_hold_just_past_the_locked_bound(tmp_path, capsys, dip, held):
    limits = tomllib.loads(open("signoff/jutrack.limits.toml").read())
    bound = next(row["max"] for row in limits["spec"] if row["name"] == "keeper_hold")
    status, values = hold_droops(tmp_path, capsys, keeper_stub(tmp_path, dip=dip))
    assert status == 0 and len(values) == 2
    assert all(value <= bound for value in values) is held


def test_missing_n1_trace_fails_the_bench(tmp_path, capsys):
    status, values = hold_droops(tmp_path, capsys, keeper_stub(tmp_path, drop="bn1"))
    assert status == 1 and not values


# KEEPER HOLD ON A STUB WHOSE n1 DIPS FOR 0.3 ns HALFWAY THROUGH THE HOLD

HOLD_STUB = "tests/cases/stub_hold.spice"
LATE = 500e-9


def hold_stub(tmp_path, dip=0.3, at=LATE, slow=0, drop=None):
    text = open(HOLD_STUB).read().replace("dip=0.3 at=500n slow=0", f"dip={dip} at={at:.6g} slow={slow}")
    if drop is not None:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop)) + "\n"
    path = tmp_path / "hold.spice"
    path.write_text(text)
    return path


def stub_droop(tmp_path, name, values, body):
    """Droop of n1 in % of VDD from a plain transient of the hold stub."""
    deck = (f"* {name} of the hold stub\n{spice.header('tt', VDD, 25)}.include {tmp_path.cwd() / HOLD_STUB}\n"
            f"xdut A_T A_F A_V B_T B_F B_V S_T S_F S_V VDD VSS JU_BSTTL_NAND2_X1 {values}\n"
            "vvdd VDD 0 1.2\nvvss VSS 0 0\nvat A_T 0 1.2\nvaf A_F 0 0\nvbt B_T 0 0\nvbf B_F 0 1.2\n"
            f"{body}\n.meas tran low min v(xdut.n1)\n.end\n")
    low = spice.run(deck, tmp_path / name, name)["low"][0]
    return 100.0 * (VDD - low) / VDD


def early_droop_depth(tmp_path, dip, slow):
    """V rises at 0.8 ns as in a hold (1, 0), 1 ps step over the first 10 ns."""
    body = ("vav A_V 0 pwl(0 0 0.6n 0 0.65n 1.2)\nvbv B_V 0 pwl(0 0 0.8n 0 0.85n 1.2)\n"
            ".tran 1p 10n 0 1p")
    return stub_droop(tmp_path, "early", f"dip={dip} at={LATE:g} slow={slow}", body)


def late_dip_depth(tmp_path, dip, at=LATE, slow=0):
    """V held high, clock and vs set to their levels 1 ns before the dip, 1 ps step over 3 ns."""
    start = at - 1e-9
    body = ("vav A_V 0 1.2\nvbv B_V 0 1.2\n"
            f".ic v(xdut.clock)={12 * (1 - math.exp(-start / 12e-6)):.9g} "
            f"v(xdut.vs)={1.2 * (1 - math.exp(-start / 100e-9)):.9g}\n"
            ".tran 1p 3n 0 1p")
    return stub_droop(tmp_path, "late", f"dip={dip} at={at:.6g} slow={slow}", body)


@pytest.mark.parametrize("shift_ps", [0, 250, 500, 750])
def test_late_dip_is_read_at_its_full_depth(tmp_path, capsys, shift_ps):
    at = LATE + shift_ps * 1e-12
    depth = late_dip_depth(tmp_path, 0.3, at)
    assert depth > 28
    status, values = hold_droops(tmp_path, capsys, hold_stub(tmp_path, at=at))
    assert status == 0
    assert values == pytest.approx([depth, depth], rel=0.02)


@pytest.mark.parametrize("dip,held", [(0.1066, False), (0.1025, True)])
def test_late_dip_just_past_the_locked_bound(tmp_path, capsys, dip, held):
    limits = tomllib.loads(open("signoff/jutrack.limits.toml").read())
    bound = next(row["max"] for row in limits["spec"] if row["name"] == "keeper_hold")
    depth = late_dip_depth(tmp_path, dip)
    assert (depth <= bound) is held and abs(depth - bound) < 0.3
    status, values = hold_droops(tmp_path, capsys, hold_stub(tmp_path, dip=dip))
    assert status == 0 and len(values) == 2
    assert all(value <= bound for value in values) is held


@pytest.mark.parametrize("slow,dip", [(0.3, 0.2), (0.2, 0.3)])
def test_hold_takes_the_deeper_of_an_early_droop_and_a_late_dip(tmp_path, capsys, slow, dip):
    deepest = max(early_droop_depth(tmp_path, dip, slow), late_dip_depth(tmp_path, dip, slow=slow))
    status, values = hold_droops(tmp_path, capsys, hold_stub(tmp_path, dip=dip, slow=slow))
    assert status == 0
    assert values == pytest.approx([deepest, deepest], rel=0.02)


def test_hold_stub_without_its_ends_fails_the_bench(tmp_path, capsys):
    status, values = hold_droops(tmp_path, capsys, hold_stub(tmp_path, drop=".ends"))
    assert status == 1 and not values


# CHEAPER RUNS AGAINST THE ONES THEY REPLACE

PROTOCOL_TIMING = {"evaluate": 1.8e-9, "period": 3e-9}


def extracted_head(tmp_path):
    return spice.header("tt", VDD, 25) + f".include {tmp_path.cwd() / NETLIST}\n"


def test_short_vmargin_cycles_against_the_protocol_cycles(tmp_path):
    head = extracted_head(tmp_path)
    short = vmargin.measure(head, VDD, tmp_path / "short", charges=False)["bsttl_nand2_ps"]
    full = vmargin.measure(head, VDD, tmp_path / "full", **PROTOCOL_TIMING)["bsttl_nand2_ps"]
    assert vmargin.PERIOD < PROTOCOL_TIMING["period"]
    assert len(short) == len(full) == 8
    assert max(abs(a - b) for a, b in zip(short, full)) < 0.5


def test_short_keeper_cycles_and_coarse_sweep_against_the_protocol_ones(tmp_path):
    head = extracted_head(tmp_path)
    short = keeper.measure(head, VDD, tmp_path / "short", with_holds=False)
    full = keeper.measure(head, VDD, tmp_path / "full", with_holds=False, sweep_step=0.001, **PROTOCOL_TIMING)
    assert keeper.SWEEP_STEP > 0.001
    assert short["threshold_v"][0] == pytest.approx(full["threshold_v"][0], abs=0.5e-3)
    for name in ("write_ps", "release_ps"):
        assert len(short[name]) == len(full[name]) == 3
        assert max(abs(a - b) for a, b in zip(short[name], full[name])) < 0.5, name


# SAMPLED AND NOMINAL RUNS

def figure_names(output):
    return {line.split("=")[0].strip() for line in output.splitlines() if "=" in line}


@pytest.mark.parametrize("seed,expected", [
    ("", {"bsttl_nand2_ps", "bsttl_nand2_cin_data_ff", "bsttl_nand2_load_slack_ff"}),
    ("7", {"bsttl_nand2_ps"}),
])
def test_vmargin_sample_leaves_out_the_unsampled_load_row(tmp_path, capsys, monkeypatch, seed, expected):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    status = vmargin.main(["tt", "1.2", "25", str(tmp_path), "tests/cases/stub_validity_first.spice"])
    assert status == 0
    assert figure_names(capsys.readouterr().out) == expected


@pytest.mark.parametrize("seed,expected", [
    ("", {"threshold_v", "write_ps", "release_ps", "hold_droop_pct"}),
    ("7", {"threshold_v", "write_ps", "release_ps"}),
])
def test_keeper_sample_leaves_out_the_unsampled_hold_row(tmp_path, capsys, monkeypatch, seed, expected):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    status = keeper.main(["tt", "1.2", "25", str(tmp_path / "run"), str(keeper_stub(tmp_path))])
    assert status == 0
    assert figure_names(capsys.readouterr().out) == expected


def test_unsampled_rows_of_the_limits_are_the_ones_a_sample_leaves_out():
    limits = tomllib.loads(open("signoff/jutrack.limits.toml").read())
    config = tomllib.loads(open("signoff/jutrack.toml").read())
    rows = {row["name"]: row for row in limits["spec"] + config.get("spec", [])}
    assert "samples" not in rows["keeper_hold"]
    assert "samples" not in rows["vmargin_load_bsttl_nand2"] and "samples" not in rows["vmargin_load_sttl_nand2"]
    for name in ("keeper_write", "keeper_release", "vmargin_bsttl_nand2", "vmargin_sttl_nand2"):
        assert rows[name].get("samples", 0) > 0, name
