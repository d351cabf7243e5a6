# This file must not set the default goal of the Makefile that includes it.
logic_default_goal := $(.DEFAULT_GOAL)

NGSPICE   ?= ngspice
IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
YOSYS     ?= yosys

LOGIC_BUILD   := build/logic
LOGIC_PACKAGE := rtl/dorsap_pkg.sv
LOGIC_RTL     := rtl/dorsap_ctrl.sv
LOGIC_WRAPPER := rtl/dorsap_cosim.v
LOGIC_LIBRARY := $(LOGIC_BUILD)/dorsap_cosim.so
LOGIC_BENCH   := tests/logic/tb_logic_bench.sv

MODEL_BUILD   := build/model
MODEL_SOURCES := model/dorsap_noise.sv model/dorsap_stage1.sv model/dorsap_stage2.sv
MODEL_BINARY  := $(MODEL_BUILD)/dorsap_model
CALIBRATION_MU_SHIFT := 20
CALIBRATION_BINARY   := $(MODEL_BUILD)/dorsap_model_mu$(CALIBRATION_MU_SHIFT)

.PHONY: logic logic-check logic-bench logic-reset logic-lint logic-smoke logic-clean model-binary

logic: $(LOGIC_LIBRARY)

# vlnggen builds in its working directory, names the library after the first
# .v file and exits with status 0 even when Verilator fails, so the library is
# removed first and its presence is the test.
$(LOGIC_LIBRARY): $(LOGIC_WRAPPER) $(LOGIC_PACKAGE) $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	rm -rf $(LOGIC_LIBRARY) $(LOGIC_BUILD)/dorsap_cosim_obj_dir
	cd $(LOGIC_BUILD) && $(NGSPICE) vlnggen $(abspath $(LOGIC_WRAPPER) $(LOGIC_PACKAGE) $(LOGIC_RTL)) \
		> vlnggen.log 2>&1 || true
	@test -f $(LOGIC_LIBRARY) || { tail -n 30 $(LOGIC_BUILD)/vlnggen.log; \
		echo "vlnggen did not build $(LOGIC_LIBRARY)"; exit 1; }

# the packages come first, the model's own top only in the Verilator binary
$(LOGIC_BUILD)/tb_logic_bench.vvp: $(LOGIC_BENCH) $(MODEL_SOURCES) $(LOGIC_PACKAGE) $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -o $@ $(LOGIC_PACKAGE) $(MODEL_SOURCES) $(LOGIC_BENCH) $(LOGIC_RTL)

# The bench exits 0 whenever it ran to the end and prints its failures as a
# figure, so logic-check reads that figure back.
logic-bench: $(LOGIC_BUILD)/tb_logic_bench.vvp
	$(VVP) -n $<

logic-check: $(LOGIC_BUILD)/tb_logic_bench.vvp
	set -o pipefail; $(VVP) -n $< | tee $(LOGIC_BUILD)/logic_check.log
	grep -qx 'failures = 0' $(LOGIC_BUILD)/logic_check.log

model-binary: $(MODEL_BINARY) $(CALIBRATION_BINARY)

# The old binary is removed first, so a failed build cannot leave it in place.
# model/dorsap_main.cpp drives the clock. The calibration bench's binary
# takes the controller with a larger step, set at build time, so it has an
# object folder of its own.
MODEL_FLAGS := --cc --exe --build -O3 --timescale 1ns/1ps -j 2 -MAKEFLAGS "OPT_FAST=-O2" \
	--top-module dorsap_model
MODEL_FILES := $(LOGIC_PACKAGE) $(MODEL_SOURCES) model/dorsap_model.sv $(LOGIC_RTL) model/dorsap_main.cpp

$(MODEL_BINARY): $(wildcard model/*.sv model/*.cpp) $(LOGIC_PACKAGE) $(LOGIC_RTL)
	mkdir -p $(MODEL_BUILD)
	rm -f $@
	$(VERILATOR) $(MODEL_FLAGS) --Mdir $(MODEL_BUILD)/obj_dir -o ../dorsap_model \
		$(MODEL_FILES) > $(MODEL_BUILD)/verilator.log 2>&1 \
		|| { tail -n 30 $(MODEL_BUILD)/verilator.log; echo "verilator did not build $@"; exit 1; }
	@test -x $@ || { echo "verilator did not build $@"; exit 1; }

$(CALIBRATION_BINARY): $(wildcard model/*.sv model/*.cpp) $(LOGIC_PACKAGE) $(LOGIC_RTL)
	mkdir -p $(MODEL_BUILD)
	rm -f $@
	$(VERILATOR) $(MODEL_FLAGS) -GMU_SHIFT=$(CALIBRATION_MU_SHIFT) --Mdir $(MODEL_BUILD)/obj_calibration \
		-o ../$(notdir $@) $(MODEL_FILES) > $(MODEL_BUILD)/verilator_calibration.log 2>&1 \
		|| { tail -n 30 $(MODEL_BUILD)/verilator_calibration.log; echo "verilator did not build $@"; exit 1; }
	@test -x $@ || { echo "verilator did not build $@"; exit 1; }

$(LOGIC_BUILD)/tb_dorsap_reset.vvp: tests/logic/tb_dorsap_reset.sv $(LOGIC_PACKAGE) $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -o $@ $(LOGIC_PACKAGE) tests/logic/tb_dorsap_reset.sv $(LOGIC_RTL)

logic-reset: $(LOGIC_BUILD)/tb_dorsap_reset.vvp
	$(VVP) -n $<

logic-lint:
	$(VERILATOR) --lint-only -Wall $(LOGIC_PACKAGE) $(LOGIC_RTL)
	$(VERILATOR) --lint-only -Wall --top-module dorsap_cosim $(LOGIC_PACKAGE) $(LOGIC_WRAPPER) $(LOGIC_RTL)
	$(YOSYS) -q -p 'read_slang $(LOGIC_PACKAGE) $(LOGIC_RTL); synth -top dorsap_ctrl; check -assert' \
		-p 'select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH*'

logic-smoke: $(LOGIC_LIBRARY)
	$(NGSPICE) -b benches/cosim_smoke.sp

logic-clean:
	rm -rf $(LOGIC_BUILD)

.DEFAULT_GOAL := $(logic_default_goal)
