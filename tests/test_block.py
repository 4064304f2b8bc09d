import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

LEFS = "lef/jutrack_site.lef lef/JU_TAP.lef lef/JU_INV_X1.lef lef/JU_BSTTL_NAND2_X1.lef"
WALL = "block/cellwall/cellwall.v"


def flow(tmp_path, **settings):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is needed for this test"
    env = {**os.environ, "DESIGN": "cellwall", "NETLIST": WALL, "LEFS": LEFS,
           "LIB": "liberty/jutrack_tt_1p20V_25C.lib", "OUT": str(tmp_path),
           "CORE_W": "34.56", "CORE_H": "20.16", **settings}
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
    """Three rows of 57 sites: the 54-site NAND2 fits no row between its endcaps."""
    status, log = flow(tmp_path, CORE_W="27.36", CORE_H="15.12")
    assert status != 0
    assert "flow: cells left unplaced" in log


def test_cellwall_uses_every_row_cell_with_a_layout():
    config = tomllib.loads(Path("signoff/jutrack.toml").read_text())
    tap = config["library"]["tap"]
    drawn = [cell for cell in config["library"]["cells"]
             if Path(f"jutrack/layout/{cell.lower()}.py").exists() and cell != tap]
    used = set(re.findall(r"^\s*(JU_\w+)\s+\w+\s*\(", Path(WALL).read_text(), re.M))
    assert drawn and set(drawn) <= used, f"missing from {WALL}: {sorted(set(drawn) - used)}"
