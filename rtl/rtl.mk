RTL_SOURCES := \
	rtl/lane_pkg.sv \
	rtl/reset_sync.sv \
	rtl/bit_sync.sv \
	rtl/clock_divider.sv \
	rtl/serializer.sv \
	rtl/prbs_generator.sv \
	rtl/prbs_checker.sv \
	rtl/pattern_generator.sv \
	rtl/monitor_sar.sv \
	rtl/zq_calibration.sv \
	rtl/qec_dcc.sv \
	rtl/strobe_placement.sv \
	rtl/register_file.sv \
	rtl/driver_codes.sv \
	rtl/training_sequencer.sv \
	rtl/lane_logic.sv

IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
YOSYS ?= yosys

# RVT typical NLDM libraries of the kit, the set the stock flow reads at its typical corner
FLOW_HOME ?= /opt/orfs/flow
ASAP7_LIB_DIR ?= $(FLOW_HOME)/platforms/asap7/lib/NLDM
ASAP7_LIBS := SEQ_RVT_TT_nldm_220123 SIMPLE_RVT_TT_nldm_211120 INVBUF_RVT_TT_nldm_220122 \
	AO_RVT_TT_nldm_211120 OA_RVT_TT_nldm_211120
SYNTH_LIBS := $(patsubst %,build/synth/lib/%.lib,$(ASAP7_LIBS))
SYNTH_LIBERTY := $(patsubst %,-liberty %,$(SYNTH_LIBS))
SYNTH_DONT_USE := -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*

# An included fragment must not take over the default goal of the file that includes it.
rtl_default_goal := $(.DEFAULT_GOAL)

.PHONY: reset-test lint synth

# The old image is removed first, so a build that fails can never run a stale test.
reset-test: $(RTL_SOURCES) tb/reset/reset_test.sv
	@mkdir -p build/reset
	rm -f build/reset/reset_test.vvp
	$(IVERILOG) -g2012 -o build/reset/reset_test.vvp $(RTL_SOURCES) tb/reset/reset_test.sv
	$(VVP) -n build/reset/reset_test.vvp

lint: $(RTL_SOURCES)
	$(VERILATOR) --lint-only -Wall --top-module lane_logic $(RTL_SOURCES)

build/synth/lib/%.lib: $(ASAP7_LIB_DIR)/asap7sc7p5t_%.lib.gz
	@mkdir -p build/synth/lib
	gunzip -c $< > $@

build/synth/lib/%.lib: $(ASAP7_LIB_DIR)/asap7sc7p5t_%.lib
	@mkdir -p build/synth/lib
	cp $< $@

synth: $(RTL_SOURCES) $(SYNTH_LIBS)
	rm -f build/synth/stat.txt
	$(YOSYS) -q -l build/synth/yosys.log -p "read_slang $(RTL_SOURCES) --top lane_logic; \
		synth -top lane_logic -flatten; \
		dfflibmap $(SYNTH_LIBERTY) $(SYNTH_DONT_USE); \
		abc $(SYNTH_LIBERTY) $(SYNTH_DONT_USE); \
		opt_clean; \
		tee -q -o build/synth/stat.txt stat $(SYNTH_LIBERTY); \
		write_verilog -noattr build/synth/lane_logic.v"
	@awk '/ cells$$/ { print "cells = " $$1 } \
		/Chip area for module/ { print "area_um2 = " $$NF }' build/synth/stat.txt

.DEFAULT_GOAL := $(rtl_default_goal)
