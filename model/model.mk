VERILATOR ?= verilator

# packages in the order they import each other, then the model's top
MODEL_SOURCES := model/model_params.sv model/step_response.sv model/dq_transmitter.sv \
	model/pad_monitor.sv model/byte_channel.sv model/dram_slicers.sv model/lane_model.sv

HARNESS_FLAGS := --binary --timing --assert --timescale 1ps/1ps --top-module harness -j 2 \
	-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2"

# An included fragment must not take over the default goal of the file that includes it.
model_default_goal := $(.DEFAULT_GOAL)

.PHONY: harness

harness: build/harness/Vharness

# RTL_SOURCES comes from rtl/rtl.mk, which must be included ahead of this file because the
# prerequisites are expanded as the rule is read.
build/harness/Vharness: $(RTL_SOURCES) $(MODEL_SOURCES) model/harness.sv model/model.mk
	@mkdir -p build/harness
	$(VERILATOR) $(HARNESS_FLAGS) --Mdir build/harness -o Vharness \
		$(RTL_SOURCES) $(MODEL_SOURCES) model/harness.sv

.DEFAULT_GOAL := $(model_default_goal)
