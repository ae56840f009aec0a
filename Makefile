# DQ write lane build
PYTHON ?= python3
SIGNOFF ?= signoff
CORNERS := tt_25c ss_105c ff_0c
XSCHEM_HOME := $(abspath build/home)

CELL_SCH := $(wildcard cells/*.sch)
CELLS := $(patsubst cells/%.sch,build/cells/%.spice,$(CELL_SCH))
LEVELS := $(patsubst spice/%.sp,build/spice/%.sp,$(wildcard spice/*.sp))

.PHONY: all cells levels test clean

all: cells levels

cells: $(CELLS)
levels: $(LEVELS)

# xschem wants a writable ~/.xschem; give it one inside build so an empty HOME works
build/cells/%.spice: cells/%.sch xschemrc $(wildcard cells/asap7/*.sym) tools/parasitics.py
	@mkdir -p build/xschem build/cells $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc -o build/xschem --netlist_filename $*.spice $<
	$(PYTHON) tools/parasitics.py build/xschem/$*.spice $@

build/spice/%.sp: spice/%.sp tools/parasitics.py
	@mkdir -p build/spice
	$(PYTHON) tools/parasitics.py $< $@

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
