# jutrack

jutrack is a standard-cell library for IHP SG13G2 (`sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V) for side-channel resistant logic. It carries dual-rail precharge cells (BSTTL, STTL and SABL) that a synthesis flow maps to, the static support cells that a placed and routed block needs, and the studies that show what the precharge cells buy.

Every cell sits on our own 5.04 um site, `JuSite`, and is drawn by our own KLayout PCells and assembly scripts on top of the kit's device PCells. The template is described in `doc/template.rst`.

## Built so far

| cell | function | area |
|---|---|---|
| JU_TAP | well and substrate tap, also the row endcap | 4.84 um2 |
| JU_INV_X1 | Y = !A, the X1 drive of the kit's `sg13g2_inv_1` | 7.26 um2 |
| JU_BSTTL_NAND2_X1 | balanced triple-track NAND2, see `doc/cells/` | 125.80 um2 |
| JU_STTL_NAND2_X1 | triple-track NAND2 with the asymmetric STTL pull-down, the reference for the balanced cell | 104.03 um2 |
| JU_SABL_AND2_X1 | sense-amplifier based AND2, precharged while CLK = 0, see `doc/cells/` | 50.80 um2 |

The areas are signoff's `CELL.area_um2` figures. Every cell of the plan that is not built yet stands in `signoff/pending`. The leakage bench (`jutrack/leakage`, `doc/studies/leakage.rst`) measures the energy, NSD and NED of the precharge cells against the WDDL pair at every corner, inside signoff's spec check.

## Set up and run

```
make library      # build every cell and its LEF into build/
make block        # place and route the cellwall block with OpenROAD
make check        # the block, pytest, then signoff run signoff/jutrack.toml
```

`make library` also characterises the cells at tt and ss into Liberty and writes the Verilog models, whose specify delays come from the typical Liberty. `make views` copies the built LEF, Liberty, Verilog and capacitance tables into their committed folders. `.ci/run` does the whole job on a fresh machine: it installs the Debian packages and a Python virtual environment from `requirements.txt`, runs `make library` and `make check`, prints the wall and CPU time of each step and the pending list, and fails when signoff fails.

## Required tools

The chip machine image provides KLayout, Magic, Netgen, ngspice, OpenROAD, OpenROAD-flow-scripts under `$FLOW_HOME` (its `def2stream.py` merges the block's GDS), the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command. `signoff` is required: it is the project's sign-off, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending` with its reason.

`signoff/jutrack.limits.toml` is a locked copy of the specification's limits and is never edited here. The Python packages come from PyPI under the names in `requirements.txt`, each served as named.

## Layout

| folder | contents |
|---|---|
| `jutrack/` | Python package: template, PCells, layout assembly, views |
| `cells/` | schematics, written directly as SPICE |
| `lef/`, `liberty/`, `verilog/` | committed views |
| `block/` | OpenROAD flow and the cellwall block, see `doc/block.rst` |
| `signoff/` | signoff configuration, locked limits, pending list |
| `tests/` | pytest, own inputs in `cases/`, planted faults in `faults/` |
| `doc/` | template, design review, budget, cell datasheets, studies |
