SHELL := bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

# CELLS BUILT FROM SOURCE
CELLS := JU_TAP JU_INV_X1 JU_BSTTL_NAND2_X1 JU_STTL_NAND2_X1 JU_SABL_AND2_X1

# TOOLS
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
KLAYOUT ?= klayout
SIGNOFF ?= signoff
TIME ?= /usr/bin/time
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# dual-rail NAND2 cells side by side in one capacitance table, NET:NET pairs
CAPS_CELLS := JU_BSTTL_NAND2_X1 JU_STTL_NAND2_X1
CAPS_PAIRS := n1:n2 S_T:S_F

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/jutrack_site.lef
CAPS := build/doc/nand2.caps.rst
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
# kit gates of the WDDL pair, extracted for the delay bench
KIT_EXTRACTED := build/extracted/sg13g2_and2_1.spice build/extracted/sg13g2_or2_1.spice
TYPICAL := build/liberty/jutrack_tt_1p20V_25C.lib
LIBS := $(TYPICAL) build/liberty/jutrack_ss_1p08V_125C.lib
VERILOG := $(CELLS:%=build/verilog/%.v)
CHAR_SOURCES := $(wildcard jutrack/char/*.py) jutrack/spice.py

# BLOCK
OPENROAD ?= openroad
PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
CELL_LEFS := build/lef/jutrack_site.lef $(CELLS:%=build/lef/%.lef)
# cells without guard strips, which need JU_TAP within the tap distance
TAPLESS :=
LAYOUT_SOURCES := jutrack/template.py $(wildcard jutrack/pcells/*.py) jutrack/layout/assemble.py \
  jutrack/layout/draw.py jutrack/layout/tripletrack.py

.PHONY: library layouts views block test signoff check clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:
.PRECIOUS: build/extracted/%.spice

library: layouts $(EXTRACTED) $(KIT_EXTRACTED) $(CAPS) $(LIBS) $(VERILOG)

# GDS and LEF only; the capacitance tables need a layout that matches its schematic
layouts: $(GDS) $(LEF)

build/gds/%.gds: jutrack/layout/$$(shell echo % | tr A-Z a-z).py $(LAYOUT_SOURCES)
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r jutrack/layout/assemble.py -rd cell=$* -rd out=$@

build/lef/%.lef: build/gds/%.gds cells/%.spice jutrack/views/lef.py jutrack/template.py
	@mkdir -p $(@D)
	$(PYTHON) -m jutrack.views.lef --gds $< --cell $* --schematic cells/$*.spice --out $@

build/lef/jutrack_site.lef: jutrack/views/lef.py jutrack/template.py
	@mkdir -p $(@D)
	$(PYTHON) -m jutrack.views.lef --site $@

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	$(SIGNOFF) extract signoff/jutrack.toml $*

build/extracted/sg13g2_%.spice:
	$(SIGNOFF) extract signoff/jutrack.toml sg13g2_$*

build/doc/nand2.caps.rst: $(CAPS_CELLS:%=build/extracted/%.spice) jutrack/views/caps.py jutrack/views/nodecap.py jutrack/spice.py
	@mkdir -p $(@D)
	$(PYTHON) -m jutrack.views.caps --pairs $(CAPS_PAIRS) $(foreach cell,$(CAPS_CELLS),--cell $(cell) build/extracted/$(cell).spice) \
	  --work build/caps --out $@

# CHARACTERISATION, one Liberty file a corner
build/liberty/jutrack_tt_1p20V_25C.lib: $(EXTRACTED) $(CHAR_SOURCES) $(LEF)
	$(PYTHON) -m jutrack.char --corner tt --process tt --vdd 1.2 --temp 25 --out $@

build/liberty/jutrack_ss_1p08V_125C.lib: $(EXTRACTED) $(CHAR_SOURCES) $(LEF)
	$(PYTHON) -m jutrack.char --corner ss --process ss --vdd 1.08 --temp 125 --out $@

build/verilog/%.v: $(TYPICAL) jutrack/views/verilog.py jutrack/char/cells.py
	$(PYTHON) -m jutrack.views.verilog --lib $< --out $(@D) --cells $*

# CELLWALL, every row cell in one placed and routed block
block: build/block/cellwall.odb build/block/cellwall.gds

build/block/cellwall.odb: block/flow.tcl block/cellwall/cellwall.v block/cellwall/network.py jutrack/template.py \
  $(CELL_LEFS) $(TYPICAL)
	@mkdir -p $(@D)
	start=$$SECONDS
	core=$$($(PYTHON) block/cellwall/network.py --core $(CELL_LEFS))
	eval "$$core"
	template=$$($(PYTHON) block/cellwall/network.py --template)
	echo "cellwall: core $$CORE_W x $$CORE_H um, utilisation $$UTILISATION"
	env $$template DESIGN=cellwall NETLIST=block/cellwall/cellwall.v LEFS="$(CELL_LEFS)" LIB=$(TYPICAL) \
	  TAPLESS="$(TAPLESS)" OUT=$(@D) CORE_W=$$CORE_W CORE_H=$$CORE_H $(OPENROAD) -no_init -exit block/flow.tcl \
	  > $(@D)/flow.log 2>&1 || { tail -5 $(@D)/flow.log; exit 1; }
	grep "^flow:" $(@D)/flow.log
	echo "step place and route: $$((SECONDS - start)) s"

build/block/cellwall.gds: build/block/cellwall.odb $(GDS) block/lyt.py
	$(PYTHON) block/lyt.py $(PLATFORM)/sg13g2.lyt $(@D)/klayout.lyt $(TECH_LEF) $(CELL_LEFS)
	$(KLAYOUT) -zz -rd design_name=cellwall -rd in_def=$(@D)/cellwall.def -rd in_files="$(GDS)" \
	  -rd seal_file="" -rd out_file=$@ -rd tech_file=$(@D)/klayout.lyt \
	  -rd layer_map=$(PLATFORM)/sg13g2.map -rd allow_empty="" \
	  -r $(FLOW_HOME)/util/def2stream.py > $(@D)/merge.log 2>&1 || { tail -5 $(@D)/merge.log; exit 1; }

# Copies the built views and tables into the committed ones
views: library
	cp $(LEF) lef/
	cp $(CAPS) doc/cells/
	cp $(LIBS) liberty/
	cp $(VERILOG) verilog/

test:
	$(PYTHON) -m pytest -q tests

signoff: library
	$(SIGNOFF) run signoff/jutrack.toml

check: library block
	@$(TIME) -f "step pytest: %e s, %U user and %S system CPU s" $(PYTHON) -m pytest -q tests
	status=0
	$(TIME) -f "step signoff: %e s, %U user and %S system CPU s" $(SIGNOFF) run signoff/jutrack.toml || status=$$?
	exit $$status

clean:
	rm -rf build
