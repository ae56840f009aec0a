VERILATOR ?= verilator

# packages in the order they import each other, then the model's top
MODEL_SOURCES := model/model_params.sv model/step_response.sv model/dq_transmitter.sv \
	model/pad_monitor.sv model/byte_channel.sv model/dram_slicers.sv model/lane_model.sv

HARNESS_FLAGS := --binary --timing --assert --timescale 1ps/1ps --top-module harness -j 2 \
	-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2"

# An included fragment must not take over the default goal of the file that includes it.
model_default_goal := $(.DEFAULT_GOAL)

.PHONY: harness long-run bathtub

harness: build/harness/Vharness

# RTL_SOURCES comes from rtl/rtl.mk, which must be included ahead of this file because the
# prerequisites are expanded as the rule is read.
build/harness/Vharness: $(RTL_SOURCES) $(MODEL_SOURCES) model/harness.sv model/model.mk
	@mkdir -p build/harness
	$(VERILATOR) $(HARNESS_FLAGS) --Mdir build/harness -o Vharness \
		$(RTL_SOURCES) $(MODEL_SOURCES) model/harness.sv

# LONG RUN
# The logic trains on the model at ss_105c with FFE_P for the units ZQ enables, then three runs of
# a million PRBS7 bits a DQ pass the slicers with noise and jitter: two raised levels, whose victim
# counts must lie within a factor of LONG_RUN_RATIO of the link budget's estimates, and the measured
# level, whose count is printed beside the estimate. The three runs take about 26 CPU minutes in
# all, two at a time, so the target stays outside CI. LONG_RUN_TERMS adds noise and jitter lines to a
# parameter file that has none.
LONG_RUN_PARAMS ?= model/params/ss_105c.txt
LONG_RUN_TERMS ?=
LONG_RUN_LEVELS ?= 18:2 16:2
LONG_RUN_SEED ?= 1
LONG_RUN_CYCLES ?= 126000
LONG_RUN_RATIO ?= 3
LONG_RUN_DIR := build/long_run

long-run: $(PACKAGES) build/harness/Vharness $(LONG_RUN_PARAMS) model/link_budget.py tools/long_run.py
	$(PYTHON) tools/long_run.py $(LONG_RUN_PARAMS) $(if $(LONG_RUN_TERMS),--terms $(LONG_RUN_TERMS)) \
		--levels $(LONG_RUN_LEVELS) --seed $(LONG_RUN_SEED) --cycles $(LONG_RUN_CYCLES) \
		--ratio-limit $(LONG_RUN_RATIO) --folder $(LONG_RUN_DIR) > $(LONG_RUN_DIR).txt; \
	status=$$?; cat $(LONG_RUN_DIR).txt; exit $$status

# BATHTUB
# The link budget's worst DQ against a common shift of the four sampling instants, at the assumed
# noise and at the noise margin, from a training on the model as the train bench runs it.
BATHTUB_PARAMS ?= model/params/ss_105c.txt
BATHTUB_TERMS ?=
bathtub_inputs = $(BATHTUB_PARAMS)$(if $(BATHTUB_TERMS), with the test terms of $(BATHTUB_TERMS))

bathtub: $(PACKAGES) build/harness/Vharness model/link_budget.py tools/bathtub.py
	$(PYTHON) tools/bathtub.py $(BATHTUB_PARAMS) doc/bathtub_ss.png $(if $(BATHTUB_TERMS),--terms $(BATHTUB_TERMS)) \
		--caption "model, make bathtub at $$(git rev-parse --short HEAD) on $(bathtub_inputs)"

.DEFAULT_GOAL := $(model_default_goal)
