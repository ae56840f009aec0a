VERILATOR ?= verilator

# packages in the order they import each other, then the model's top
MODEL_SOURCES := model/model_params.sv model/step_response.sv model/dq_transmitter.sv \
	model/pad_monitor.sv model/byte_channel.sv model/dram_slicers.sv model/lane_model.sv

HARNESS_FLAGS := --binary --timing --assert --timescale 1ps/1ps --top-module harness -j 2 \
	-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2"

# An included fragment must not take over the default goal of the file that includes it.
model_default_goal := $(.DEFAULT_GOAL)

.PHONY: harness long-run

harness: build/harness/Vharness

# RTL_SOURCES comes from rtl/rtl.mk, which must be included ahead of this file because the
# prerequisites are expanded as the rule is read.
build/harness/Vharness: $(RTL_SOURCES) $(MODEL_SOURCES) model/harness.sv model/model.mk
	@mkdir -p build/harness
	$(VERILATOR) $(HARNESS_FLAGS) --Mdir build/harness -o Vharness \
		$(RTL_SOURCES) $(MODEL_SOURCES) model/harness.sv

# LONG RUN
# The logic trains on the model at ss_105c, then a million PRBS7 bits a DQ pass the slicers with
# noise and jitter raised until errors can be counted. The victim's count must lie within a factor
# of LONG_RUN_RATIO of the link budget's estimate at the same noise and jitter.
LONG_RUN_PARAMS ?= model/params/ss_105c.txt
LONG_RUN_NOISE_MV ?= 18
LONG_RUN_RJ_PS ?= 2
LONG_RUN_SEED ?= 1
LONG_RUN_CYCLES ?= 126000
LONG_RUN_UNITS ?= 40
LONG_RUN_RATIO ?= 3
LONG_RUN_DIR := build/long_run

long-run: $(PACKAGES) build/harness/Vharness $(LONG_RUN_PARAMS) model/link_budget.py
	@mkdir -p $(LONG_RUN_DIR)
	ffe=$$($(PYTHON) model/link_budget.py $(LONG_RUN_PARAMS) --best-ffe $(LONG_RUN_UNITS) \
		| sed -n 's/^ffe_p = \([0-9]*\)$$/\1/p'); \
	test -n "$$ffe" || { echo "link_budget.py chose no FFE setting" >&2; exit 1; }; \
	build/harness/Vharness +params=$(LONG_RUN_PARAMS) +ffe=$$ffe +noise_mv=$(LONG_RUN_NOISE_MV) \
		+rj_ps=$(LONG_RUN_RJ_PS) +noise_seed=$(LONG_RUN_SEED) +mission_cycles=$(LONG_RUN_CYCLES) \
		+max_cycles=$$(($(LONG_RUN_CYCLES) + 100000)) > $(LONG_RUN_DIR)/mission.log 2>&1 \
		|| { tail $(LONG_RUN_DIR)/mission.log; exit 1; }; \
	$(PYTHON) model/link_budget.py $(LONG_RUN_PARAMS) --ffe $$ffe --trained $(LONG_RUN_DIR)/mission.log \
		--noise-mv $(LONG_RUN_NOISE_MV) --rj-ps $(LONG_RUN_RJ_PS) --counted $(LONG_RUN_DIR)/mission.log \
		--ratio-limit $(LONG_RUN_RATIO) > $(LONG_RUN_DIR)/budget.txt; \
	status=$$?; cat $(LONG_RUN_DIR)/budget.txt; exit $$status

.DEFAULT_GOAL := $(model_default_goal)
