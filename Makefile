SHELL := bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

# CELLS BUILT FROM SOURCE
CELLS := JU_TAP JU_INV_X1 JU_BSTTL_NAND2_X1

# TOOLS
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
KLAYOUT ?= klayout
SIGNOFF ?= signoff
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/jutrack_site.lef
LAYOUT_SOURCES := jutrack/template.py $(wildcard jutrack/pcells/*.py) jutrack/layout/common.py jutrack/layout/assemble.py

.PHONY: library views test signoff check clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

library: $(GDS) $(LEF)

build/gds/%.gds: jutrack/layout/$$(shell echo % | tr A-Z a-z).py $(LAYOUT_SOURCES)
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r jutrack/layout/assemble.py -rd cell=$* -rd out=$@

build/lef/%.lef: build/gds/%.gds cells/%.spice jutrack/views/lef.py jutrack/template.py
	@mkdir -p $(@D)
	$(PYTHON) -m jutrack.views.lef --gds $< --cell $* --schematic cells/$*.spice --out $@

build/lef/jutrack_site.lef: jutrack/views/lef.py jutrack/template.py
	@mkdir -p $(@D)
	$(PYTHON) -m jutrack.views.lef --site $@

# Copies the built abstracts into the committed views
views: library
	cp $(LEF) lef/

test:
	$(PYTHON) -m pytest -q tests

signoff: library
	$(SIGNOFF) run signoff/jutrack.toml

check: library
	start=$$SECONDS
	$(PYTHON) -m pytest -q tests
	echo "step pytest: $$((SECONDS - start)) s"
	start=$$SECONDS
	status=0
	$(SIGNOFF) run signoff/jutrack.toml || status=$$?
	echo "step signoff: $$((SECONDS - start)) s"
	exit $$status

clean:
	rm -rf build
