# DQ write lane build
PYTHON ?= python3
SIGNOFF ?= signoff
CORNERS := tt_25c ss_105c ff_0c
XSCHEM_HOME := $(abspath build/home)

CELL_SCH := $(wildcard cells/*.sch)
# a cell with a symbol takes the parameters of its template (other than name) as subcircuit parameters
cell_params = $(if $(wildcard cells/$(1).sym),$(filter-out name=%,$(shell sed -n 's/^template="\(.*\)"$$/\1/p' cells/$(1).sym)))
CELLS := $(patsubst cells/%.sch,build/cells/%.spice,$(CELL_SCH))
LEVELS := $(patsubst spice/%.sp,build/spice/%.sp,$(wildcard spice/*.sp))
REVIEW_RUNS := dr1 dr4 dr7

.PHONY: all cells levels test lane review $(REVIEW_RUNS) signoff check clean

all: cells levels

cells: $(CELLS)
levels: $(LEVELS)

# xschem wants a writable ~/.xschem; give it one inside build so an empty HOME works
.SECONDEXPANSION:
build/cells/%.spice: cells/%.sch $$(wildcard cells/$$*.sym) xschemrc $(wildcard cells/asap7/*.sym) tools/parasitics.py
	@mkdir -p build/xschem build/cells $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc -o build/xschem --netlist_filename $*.spice $<
	$(PYTHON) tools/parasitics.py build/xschem/$*.spice $@ $(call cell_params,$*)

build/spice/%.sp: spice/%.sp tools/parasitics.py
	@mkdir -p build/spice
	$(PYTHON) tools/parasitics.py $< $@

test:
	$(PYTHON) -m pytest -q tests

# the whole transistor lane at the typical corner
lane: all
	$(SIGNOFF) sim signoff/lane.toml lane --corner tt_25c

# design review runs at the three corners; a plan figure that misses is printed, not hidden
review: $(REVIEW_RUNS)

$(REVIEW_RUNS): all
	@mkdir -p build/review
	$(SIGNOFF) sim signoff/lane.toml $@ > build/review/$@.log 2>&1 || { cat build/review/$@.log; exit 1; }
	$(PYTHON) tools/plan_check.py $@ build/review/$@.log

signoff: all
	$(SIGNOFF) run signoff/lane.toml

# the review runs and sign-off share the machine's cores; each ngspice run is single-threaded
check: all test
	$(MAKE) -j4 review signoff

clean:
	rm -rf build
