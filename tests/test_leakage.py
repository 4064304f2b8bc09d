import statistics
from pathlib import Path

import pytest

from jutrack import spice
from jutrack.leakage import bench, figures
from jutrack.leakage.__main__ import RATIOS, kit_ports

VDD = 1.2


# SCHEDULE AND FIGURES

def test_every_pair_of_classes_is_one_history_event():
    cycles, history, paper = figures.schedule()
    assert len(history) == 16 and len(set(history.values())) == 16
    for (previous, cls), k in history.items():
        assert cycles[k] == (cls, "A") and cycles[k - 1][0] == previous
    for cls in figures.CLASSES:
        a, b = paper[(cls, "A")], paper[(cls, "B")]
        assert cycles[a] == (cls, "A") and cycles[b] == (cls, "B")
        assert cycles[a - 1][0] == cycles[b - 1][0], "the two orders of a class follow the same class"


def test_history_matrix_of_a_stub_with_known_energies():
    """Energy 100 + 10 * previous + class for each cycle: each matrix entry must be its own pair's."""
    cycles, history, paper = figures.schedule()
    index = {cls: k for k, cls in enumerate(figures.CLASSES)}
    energies = [100.0] + [100 + 10 * index[cycles[k - 1][0]] + index[cycles[k][0]] for k in range(1, len(cycles))]
    out = figures.summary(energies, history, paper)
    for p in figures.CLASSES:
        for c in figures.CLASSES:
            assert out[f"e{p}_{c}_fj"] == 100 + 10 * index[p] + index[c]
    values = [100 + 10 * i + j for i in range(4) for j in range(4)]
    assert out["mean_fj"] == pytest.approx(statistics.fmean(values))
    assert out["ned_pct"] == pytest.approx(100 * 33 / 133)


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 4.0], [4.0, 3.0, 2.0, 1.0], [2.0, 4.0, 1.0, 3.0]])
def test_nsd_and_ned_by_hand_in_any_order(values):
    # mean 2.5, population sigma sqrt(1.25); NED (4 - 1) / 4
    assert figures.nsd(values) == pytest.approx(1.25 ** 0.5 / 2.5, rel=1e-12)
    assert figures.ned(values) == pytest.approx(0.75, rel=1e-12)


def test_figures_refuse_what_they_cannot_judge():
    with pytest.raises(figures.FigureError):
        figures.nsd([5.0])
    with pytest.raises(figures.FigureError):
        figures.nsd([-1.0, -2.0])
    with pytest.raises(figures.FigureError):
        figures.ned([0.0, -1.0])
    with pytest.raises(figures.FigureError, match="reference"):
        figures.ratio(1.0, 0.0, "bsttl_nand2_nsd_ratio")


def test_a_missing_class_fails():
    _, history, _ = figures.schedule()
    energies = {pair: 1.0 for pair in history if pair[1] != "10"}
    with pytest.raises(figures.FigureError, match="no event for 00 then 10"):
        figures.matrix(energies)


def test_a_short_energy_list_fails():
    _, history, paper = figures.schedule()
    with pytest.raises(figures.FigureError, match="cycle energies"):
        figures.summary([1.0] * 20, history, paper)


def test_ratios_are_the_locked_figures():
    assert set(RATIOS) == {"bsttl_nand2_nsd_ratio", "bsttl_nand2_ned_ratio", "bsttl_sttl_nsd_ratio"}
    assert RATIOS["bsttl_sttl_nsd_ratio"] == ("bsttl_nand2", "sttl_nand2", "nsd_pct")


# TRACE AND MEASUREMENTS

def write_trace(path, currents):
    path.write_text("".join(f" {k * bench.GRID:.6e}  {i:.6e}\n" for k, i in enumerate(currents)))


def test_trace_energy_by_hand(tmp_path):
    """1 mA drawn for one cycle of 3 ns at 1.2 V is 3.6 pJ; the next cycle draws nothing after
    its first point, so it gets the half step of 1 mA into 0 that the trapezoid rule reads."""
    per = round(bench.PERIOD / bench.GRID)
    write_trace(tmp_path / "t.txt", [-1e-3] * (per + 1) + [0.0] * per)
    times, currents = bench.read_trace(tmp_path / "t.txt", 2)
    first, second = bench.trace_energies(times, currents, VDD)
    assert first == pytest.approx(3600.0, rel=1e-9)
    assert second == pytest.approx(0.5e-3 * bench.GRID * VDD * 1e15, rel=1e-9)


def test_a_garbled_trace_fails(tmp_path):
    per = round(bench.PERIOD / bench.GRID)
    write_trace(tmp_path / "t.txt", [0.0] * (per + 1))
    text = (tmp_path / "t.txt").read_text().splitlines()
    text[7] = " 7.0e-11  nan-ish"
    (tmp_path / "t.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(figures.FigureError, match=":8: not a time and a current"):
        bench.read_trace(tmp_path / "t.txt", 1)


def test_a_short_or_missing_trace_fails(tmp_path):
    per = round(bench.PERIOD / bench.GRID)
    write_trace(tmp_path / "t.txt", [0.0] * per)
    with pytest.raises(figures.FigureError, match="points"):
        bench.read_trace(tmp_path / "t.txt", 1)
    with pytest.raises(figures.FigureError, match="no trace"):
        bench.read_trace(tmp_path / "none.txt", 1)


def test_an_uneven_grid_fails(tmp_path):
    per = round(bench.PERIOD / bench.GRID)
    (tmp_path / "t.txt").write_text("".join(f"{k * bench.GRID * (1.01 if k > 5 else 1):.6e} 0\n"
                                            for k in range(per + 1)))
    with pytest.raises(figures.FigureError, match="step"):
        bench.read_trace(tmp_path / "t.txt", 1)


def test_a_failed_measurement_fails():
    with pytest.raises(figures.FigureError, match="q1 is missing"):
        bench.energies({"q0": [-1e-13]}, 2, VDD)


# ON THE KIT'S EXTRACTED AND2

def kit_run(tmp_path, extra=""):
    kit = kit_ports("build/extracted")
    head = spice.header("tt", VDD, 25) + "".join(f".include {p}\n" for p, _ in kit.values()) + extra
    return bench.run("kit_and2", head, VDD, kit[bench.KIT_AND][1], tmp_path)


def test_event_energy_against_c_vdd_squared(tmp_path):
    """100 fF more on the AND2's output adds C VDD^2 = 144 fJ to each event in which X rises
    and nothing where X stays low or falls; half of it or twice it would be a wrong window or
    sign. A changes first, so where it rises while B is still 1 and B then falls, X glitches
    and takes part of C VDD^2; those events are left out."""
    cycles, history, _ = figures.schedule()
    plain = kit_run(tmp_path / "plain")
    loaded = kit_run(tmp_path / "loaded", "cextra s 0 100f\n")
    rises = stays = 0
    for (previous, cls), k in history.items():
        added = loaded[k] - plain[k]
        between = cls[0] + previous[1]          # A has changed, B not yet
        if cls == "11" and previous != "11":
            assert added == pytest.approx(100e-15 * VDD ** 2 * 1e15, rel=0.03), (previous, cls)
            rises += 1
        elif between != "11" or previous == "11":
            assert abs(added) < 3.0, (previous, cls)
            stays += 1
    assert (rises, stays) == (3, 12)


def test_a_trace_that_disagrees_with_the_integrals_fails(tmp_path, monkeypatch):
    real = bench.trace_energies
    monkeypatch.setattr(bench, "trace_energies", lambda *args: [2 * e for e in real(*args)])
    with pytest.raises(figures.FigureError, match="on the trace"):
        kit_run(tmp_path)


def test_ports_from_the_first_netlist_that_holds_the_cell(tmp_path):
    rc, leak = "tests/cases/char_rc.spice", "tests/cases/char_leak.spice"
    assert spice.first_ports([tmp_path / "none.spice", rc, leak], "JU_LEAK") == spice.subckt_ports(leak, "JU_LEAK")
    with pytest.raises(spice.SpiceError, match="no .subckt JU_NOKIT_X1 in"):
        spice.first_ports([rc, leak], "JU_NOKIT_X1")


# SABL STYLE

SABL_PORTS = ["A_T", "A_F", "B_T", "B_F", "CLK", "S_T", "S_F", "VDD", "VSS"]


def rises(lines, node):
    """Times at which the pwl source of node starts each rise."""
    line = next(line for line in lines if line.startswith(f"v{node} "))
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[0::2], values[1::2]))
    return [t for (t, v), (_, w) in zip(points, points[1:]) if w > v]


def test_sabl_clock_rises_before_every_driver_input():
    cycles, _, _ = figures.schedule()
    lines = bench.sabl_deck("JU_SABL_AND2_X1", SABL_PORTS, cycles, VDD)
    clock = rises(lines, "clk_in")
    inputs = sorted(rises(lines, "a_in_t") + rises(lines, "a_in_f") + rises(lines, "b_in_t") + rises(lines, "b_in_f"))
    assert len(clock) == len(cycles) and len(inputs) == 2 * len(cycles)
    for k in range(len(cycles)):
        start = k * bench.PERIOD
        assert all(clock[k] < t < start + bench.FALL for t in inputs[2 * k:2 * k + 2])


def test_sabl_gut_alone_on_its_supply():
    cycles, _, _ = figures.schedule()
    lines = bench.sabl_deck("JU_SABL_AND2_X1", SABL_PORTS, cycles, VDD)
    on_dut = [line for line in lines if "vdd_dut" in line.split()]
    assert [line.split()[0] for line in on_dut] == ["xgut"]
    for name in ("xdrv_a", "xdrv_b", "xload"):
        words = next(line for line in lines if line.startswith(name + " ")).split()
        nodes = dict(zip(SABL_PORTS, words[1:]))
        assert (nodes["B_T"], nodes["B_F"], nodes["VDD"]) == ("vdd_aux", "0", "vdd_aux")


def sabl_run(tmp_path, extra=""):
    netlist = Path("build/extracted/JU_SABL_AND2_X1.spice").resolve()
    head = spice.header("tt", VDD, 25) + f".include {netlist}\n" + extra
    clock = []
    gate = bench.run("sabl_and2", head, VDD, spice.subckt_ports(netlist, "JU_SABL_AND2_X1"), tmp_path, clock=clock)
    return gate, clock


def test_sabl_clock_energy_against_c_vdd_squared(tmp_path):
    """10 fF more on the gut's CLK pin is charged once a cycle by the clock driver, which
    gives C VDD^2 = 14.4 fJ more in every cycle. The gate's own supply moves by about 0.6 fJ,
    because the CLK edge is slower, and by far less than C VDD^2."""
    gate, clock = sabl_run(tmp_path / "plain")
    loaded_gate, loaded_clock = sabl_run(tmp_path / "loaded", "cextra clk_gut 0 10f\n")
    for k in range(1, len(clock)):
        assert loaded_clock[k] - clock[k] == pytest.approx(10e-15 * VDD ** 2 * 1e15, rel=0.03), k
        assert abs(loaded_gate[k] - gate[k]) < 0.1 * 10e-15 * VDD ** 2 * 1e15, k


def test_a_missing_clock_measurement_fails():
    with pytest.raises(figures.FigureError, match="c1 is missing"):
        bench.clock_energies({"c0": [1e-14]}, 2, VDD)
