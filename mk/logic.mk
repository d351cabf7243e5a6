# This file must not set the default goal of the Makefile that includes it.
logic_default_goal := $(.DEFAULT_GOAL)

NGSPICE   ?= ngspice
IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
YOSYS     ?= yosys

LOGIC_BUILD   := build/logic
LOGIC_RTL     := rtl/dorsap_ctrl.sv
LOGIC_WRAPPER := rtl/dorsap_cosim.v
LOGIC_LIBRARY := $(LOGIC_BUILD)/dorsap_cosim.so
LOGIC_BENCH   := tests/logic/tb_dorsap_ctrl.sv

.PHONY: logic logic-check logic-reset logic-lint logic-smoke logic-clean

logic: $(LOGIC_LIBRARY)

# vlnggen builds in its working directory, names the library after the first
# .v file and exits with status 0 even when Verilator fails, so the library is
# removed first and its presence is the test.
$(LOGIC_LIBRARY): $(LOGIC_WRAPPER) $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	rm -rf $(LOGIC_LIBRARY) $(LOGIC_BUILD)/dorsap_cosim_obj_dir
	cd $(LOGIC_BUILD) && $(NGSPICE) vlnggen $(abspath $(LOGIC_WRAPPER)) $(abspath $(LOGIC_RTL)) \
		> vlnggen.log 2>&1 || true
	@test -f $(LOGIC_LIBRARY) || { tail -n 30 $(LOGIC_BUILD)/vlnggen.log; \
		echo "vlnggen did not build $(LOGIC_LIBRARY)"; exit 1; }

$(LOGIC_BUILD)/tb_dorsap_ctrl.vvp: $(LOGIC_BENCH) $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -o $@ $(LOGIC_BENCH) $(LOGIC_RTL)

logic-check: $(LOGIC_BUILD)/tb_dorsap_ctrl.vvp
	$(VVP) -n $<

$(LOGIC_BUILD)/tb_dorsap_reset.vvp: tests/logic/tb_dorsap_reset.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -o $@ tests/logic/tb_dorsap_reset.sv $(LOGIC_RTL)

logic-reset: $(LOGIC_BUILD)/tb_dorsap_reset.vvp
	$(VVP) -n $<

logic-lint:
	$(VERILATOR) --lint-only -Wall $(LOGIC_RTL)
	$(VERILATOR) --lint-only -Wall --top-module dorsap_cosim $(LOGIC_WRAPPER) $(LOGIC_RTL)
	$(YOSYS) -q -p 'read_slang $(LOGIC_RTL); synth -top dorsap_ctrl; check -assert' \
		-p 'select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH*'

logic-smoke: $(LOGIC_LIBRARY)
	$(NGSPICE) -b benches/cosim_smoke.sp

logic-clean:
	rm -rf $(LOGIC_BUILD)

.DEFAULT_GOAL := $(logic_default_goal)
