# the controller through the stock OpenROAD flow
flow_default_goal := $(.DEFAULT_GOAL)

FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_STEM := sky130hd/dorsap_ctrl/base
FLOW_MAKE  = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk)
FLOW_TYPICAL_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: logic-flow logic-flow-clean

# Every run starts from an empty folder, so that no figure comes from an
# older run. The flow's own output goes to flow.log and is shown on failure.
logic-flow:
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && { \
	  $(FLOW_MAKE) finish && \
	  $(FLOW_MAKE) run RUN_SCRIPT=$(abspath flow/timing.tcl) \
	    RUN_LOG_NAME_STEM=timing_corners TIMING_REPORT=timing_corners && \
	  DORSAP_PERIOD_NS=5 $(FLOW_MAKE) run RUN_SCRIPT=$(abspath flow/timing.tcl) \
	    RUN_LOG_NAME_STEM=timing_typical TIMING_REPORT=timing_typical \
	    CORNERS=typical TYPICAL_LIB_FILES=$(FLOW_TYPICAL_LIBERTY); \
	} > flow.log 2>&1 || { tail -n 40 flow.log >&2; echo "logic-flow: the flow failed, see $(FLOW_WORK)/flow.log" >&2; exit 1; }
	$(PYTHON) flow/figures.py $(FLOW_WORK)/logs/$(FLOW_STEM) $(FLOW_WORK)/reports/$(FLOW_STEM)

logic-flow-clean:
	rm -rf $(FLOW_WORK)

.DEFAULT_GOAL := $(flow_default_goal)
