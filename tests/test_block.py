import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from jutrack import template as tp

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "block" / "cellwall"))
import network  # noqa: E402

WALL = "block/cellwall/cellwall.v"
# the site, the tap and every master of the wall
LEFS = " ".join(["lef/jutrack_site.lef", "lef/JU_TAP.lef"] + [
    f"lef/{master}.lef" for master in sorted(set(re.findall(r"^\s*(JU_\w+)\s+\w+\s*\(", Path(WALL).read_text(), re.M)))])


def flow(tmp_path, **settings):
    """Runs the flow with the template's settings and these; a setting of None is left out."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    openroad = shutil.which("openroad")
    assert openroad, "openroad is needed for this test"
    env = {**os.environ, **tp.flow_settings(), "DESIGN": "cellwall", "NETLIST": WALL, "LEFS": LEFS,
           "LIB": "liberty/jutrack_tt_1p20V_25C.lib", "OUT": str(tmp_path),
           "CORE_W": "34.56", "CORE_H": "20.16", **settings}
    env = {name: value for name, value in env.items() if value is not None}
    result = subprocess.run([openroad, "-no_init", "-exit", "block/flow.tcl"], env=env,
                            capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def test_missing_lef_stops_the_flow(tmp_path):
    status, log = flow(tmp_path, LEFS=LEFS + " lef/JU_NOKIT_X1.lef")
    assert status != 0
    assert "flow: missing input lef/JU_NOKIT_X1.lef" in log


def test_unknown_cell_stops_the_flow(tmp_path):
    status, log = flow(tmp_path, NETLIST="tests/cases/cellwall_unknown.v")
    assert status != 0
    assert "flow: cannot link cellwall" in log


def test_cell_left_unplaced_stops_the_flow(tmp_path):
    """Three rows of 54 sites: the 52-site NAND2 fits no row between its endcaps."""
    status, log = flow(tmp_path, NETLIST="tests/cases/cellwall_one_nand2.v", CORE_W="25.92", CORE_H="15.12")
    assert status != 0
    assert "flow: cells left unplaced" in log


# ONE ROW

def row_sites(*masters):
    """Sites of these masters side by side between the two JU_TAP endcaps of a row."""
    sizes = network.macro_sizes(LEFS.split())
    width = sum(sizes[master][0] for master in masters) + 2 * sizes["JU_TAP"][0]
    return round(width / tp.SITE_WIDTH)


def one_row(netlist, sites):
    return {"NETLIST": netlist, "CORE_W": f"{sites * tp.SITE_WIDTH:.2f}", "CORE_H": f"{tp.SITE_HEIGHT:.2f}"}


@pytest.mark.parametrize("spare", [0, 1])
def test_nand2_places_in_the_narrowest_row(tmp_path, spare):
    """52 + 2 + 2 sites, and one more, which leaves a one-site gap beside the NAND2."""
    sites = row_sites(network.NAND2) + spare
    status, log = flow(tmp_path, **one_row("tests/cases/cellwall_nand2_alone.v", sites))
    assert status == 0, log[-2000:]
    assert f"Added 1 rows of {sites} site" in log
    placed = r"^\s*-\s+nand2\s+JU_BSTTL_NAND2_X1\s+\+\s+PLACED"
    assert re.search(placed, (tmp_path / "cellwall.def").read_text(), re.M)


def test_row_one_site_short_of_the_nand2_stops_the_flow(tmp_path):
    """51 free sites between the endcaps, so global placement finds the row over 100 %."""
    sites = row_sites(network.NAND2) - 1
    status, log = flow(tmp_path, **one_row("tests/cases/cellwall_nand2_alone.v", sites))
    assert status != 0
    assert "flow: global placement failed: GPL-0301" in log


def test_core_too_narrow_for_the_straps_stops_the_flow(tmp_path):
    """21 sites hold both inverters (3 + 3 + 2 + 2) but not the first pair of Metal4 straps."""
    status, log = flow(tmp_path, **one_row("tests/cases/cellwall_inverters.v", 21))
    assert status != 0
    assert "flow: power grid:" in log


def test_core_of_22_sites_takes_the_straps(tmp_path):
    status, log = flow(tmp_path, **one_row("tests/cases/cellwall_inverters.v", 22))
    assert status == 0, log[-2000:]


# TEMPLATE SETTINGS

@pytest.mark.parametrize("name", sorted(tp.flow_settings()))
def test_missing_template_setting_stops_the_flow(tmp_path, name):
    status, log = flow(tmp_path, **{name: None})
    assert status != 0
    assert f"flow: {name} is not set" in log


def test_margin_off_the_metal2_tracks_stops_the_flow(tmp_path):
    margin = float(tp.flow_settings()["MARGIN_X"]) + tp.M2_TRACK_PITCH / 2
    status, log = flow(tmp_path, MARGIN_X=f"{margin:g}")
    assert status != 0
    assert "is not a multiple of the Metal2 pitch" in log


def test_margin_on_the_metal1_tracks_but_off_the_rows_stops_the_flow(tmp_path):
    margin = float(tp.flow_settings()["MARGIN_Y"]) + tp.M1_TRACK_PITCH
    status, log = flow(tmp_path, MARGIN_Y=f"{margin:g}")
    assert status != 0
    assert "is not a multiple of the row height" in log


def test_cellwall_uses_every_row_cell_with_a_layout():
    config = tomllib.loads(Path("signoff/jutrack.toml").read_text())
    tap = config["library"]["tap"]
    drawn = [cell for cell in config["library"]["cells"]
             if Path(f"jutrack/layout/{cell.lower()}.py").exists() and cell != tap]
    used = set(re.findall(r"^\s*(JU_\w+)\s+\w+\s*\(", Path(WALL).read_text(), re.M))
    assert drawn and set(drawn) <= used, f"missing from {WALL}: {sorted(set(drawn) - used)}"


def taps_placed(log):
    found = re.search(r"^flow: (\d+) JU_TAP placed", log, re.M)
    assert found, log[-2000:]
    return int(found.group(1))


def test_taps_only_with_a_tapless_cell(tmp_path):
    """Two rows of 125 sites: endcaps alone, then taps every 25 um once JU_INV_X1 counts as tapless."""
    small = {"NETLIST": "tests/cases/cellwall_inverters.v", "CORE_W": "60.00", "CORE_H": "10.08"}
    status, log = flow(tmp_path / "self", **small)
    assert status == 0, log[-2000:]
    assert taps_placed(log) == 4
    status, log = flow(tmp_path / "tapless", TAPLESS="JU_INV_X1", **small)
    assert status == 0, log[-2000:]
    assert taps_placed(log) > 4


# RANDOM NETWORK OF CELLWALL

def instances(text):
    """(master, name, {pin: net}) of every instance in a Verilog netlist."""
    out = []
    for master, name, body in re.findall(r"^\s*(JU_\w+)\s+(\w+)\s*\((.*?)\);", text, re.M | re.S):
        out.append((master, name, dict(re.findall(r"\.(\w+)\((\w+)\)", body))))
    return out


def test_committed_wall_is_the_generator_output():
    first = Path(WALL).read_text().splitlines()[0]
    cells, seed = map(int, re.search(r"--cells (\d+) --seed (\d+)", first).groups())
    assert Path(WALL).read_text() == network.verilog(cells, seed)


def test_network_inputs_come_from_ports_or_earlier_cells():
    gates = [(name, pins) for master, name, pins in instances(Path(WALL).read_text())
             if master == network.NAND2 and name != "nand2"]
    assert len(gates) >= 20
    driven = {}
    for name, pins in gates:
        for side in "AB":
            nets = [pins[f"{side}_{rail}"] for rail in network.RAILS]
            stems = {net.rsplit("_", 1)[0] for net in nets}
            assert len(stems) == 1, f"{name}: {side} rails from different sources {nets}"
            stem = stems.pop()
            assert stem.startswith("p") or driven.get(stem), f"{name}: {side} from {stem}, not yet driven"
        stem = pins["S_T"].rsplit("_", 1)[0]
        assert all(pins[f"S_{rail}"] == f"{stem}_{rail.lower()}" for rail in network.RAILS)
        driven[stem] = name


def test_core_reaches_the_utilisation(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO JU_BSTTL_NAND2_X1\n  SIZE 14.40 BY 5.04 ;\nEND JU_BSTTL_NAND2_X1\n"
                   "MACRO JU_STTL_NAND2_X1\n  SIZE 12.00 BY 5.04 ;\nEND JU_STTL_NAND2_X1\n"
                   "MACRO JU_SABL_AND2_X1\n  SIZE 4.80 BY 5.04 ;\nEND JU_SABL_AND2_X1\n"
                   "MACRO JU_INV_X1\n  SIZE 0.96 BY 5.04 ;\nEND JU_INV_X1\n")
    width, height, reached = network.core(WALL, [lef], 0.65, 8)
    assert height == pytest.approx(8 * 5.04)
    assert 0.64 <= reached <= 0.65
    assert round(width / 0.48, 6) == round(width / 0.48)


def test_core_is_at_least_the_widest_cell(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO JU_BSTTL_NAND2_X1\n  SIZE 14.40 BY 5.04 ;\nEND JU_BSTTL_NAND2_X1\n"
                   "MACRO JU_STTL_NAND2_X1\n  SIZE 12.00 BY 5.04 ;\nEND JU_STTL_NAND2_X1\n"
                   "MACRO JU_SABL_AND2_X1\n  SIZE 4.80 BY 5.04 ;\nEND JU_SABL_AND2_X1\n"
                   "MACRO JU_INV_X1\n  SIZE 0.96 BY 5.04 ;\nEND JU_INV_X1\n")
    width, _, _ = network.core(WALL, [lef], 0.65, 200)
    assert width == pytest.approx(14.40)


def test_core_needs_every_size(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO JU_INV_X1\n  SIZE 0.96 BY 5.04 ;\nEND JU_INV_X1\n")
    with pytest.raises(ValueError, match="no LEF size for JU_BSTTL_NAND2_X1"):
        network.core(WALL, [lef], 0.65, 8)


def test_core_of_a_netlist_without_cells_fails(tmp_path):
    empty = tmp_path / "empty.v"
    empty.write_text("module cellwall (a);\n  input a;\nendmodule\n")
    with pytest.raises(ValueError, match="no cell instances"):
        network.core(empty, ["lef/JU_INV_X1.lef"], 0.65, 8)


def test_fill_leaves_no_gap_of_two_sites(tmp_path):
    status, log = flow(tmp_path, NETLIST="tests/cases/cellwall_inverters.v", CORE_W="60.00", CORE_H="10.08")
    assert status == 0, log[-2000:]
    widths = {"JU_TAP": 960, "JU_INV_X1": 1440}
    rows = {}
    for master, x, y in re.findall(r"^\s*-\s+\S+\s+(JU_\w+)\s+\+\s+(?:PLACED|FIXED)\s+\(\s*(\d+)\s+(\d+)\s*\)",
                                   (tmp_path / "cellwall.def").read_text(), re.M):
        rows.setdefault(int(y), []).append((int(x), int(x) + widths[master]))
    assert len(rows) == 2
    for spans in rows.values():
        spans.sort()
        gaps = [b[0] - a[1] for a, b in zip(spans, spans[1:])]
        assert gaps and all(gap in (0, 480) for gap in gaps), gaps
