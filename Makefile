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
SIGNOFF_JOBS ?=
REVIEW_JOBS ?=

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
review: all
	@mkdir -p build/review
	$(SIGNOFF) sim $(REVIEW_JOBS) signoff/lane.toml $(REVIEW_RUNS) > build/review/review.log 2>&1 \
		|| { cat build/review/review.log; exit 1; }
	for run in $(REVIEW_RUNS); do $(PYTHON) tools/plan_check.py $$run build/review/review.log || exit 1; done

$(REVIEW_RUNS): all
	@mkdir -p build/review
	$(SIGNOFF) sim $(REVIEW_JOBS) signoff/lane.toml $@ > build/review/$@.log 2>&1 || { cat build/review/$@.log; exit 1; }
	$(PYTHON) tools/plan_check.py $@ build/review/$@.log

signoff: all
	$(SIGNOFF) run $(SIGNOFF_JOBS) signoff/lane.toml

# Every bench script runs one ngspice process at a time, so seven sign-off runs and one review run
# keep the ngspice processes within the eight cores. The review runs fit beside the long lane and
# train runs, which take seven cores for most of the sign-off run.
check: all test
	$(MAKE) -j2 review signoff SIGNOFF_JOBS="-j 7" REVIEW_JOBS="-j 1"

clean:
	rm -rf build
