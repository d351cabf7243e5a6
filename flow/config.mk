export DESIGN_NAME = dorsap_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/dorsap_pkg.sv $(DESIGN_DIR)/../rtl/dorsap_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/dorsap_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

export WORK_HOME ?= $(DESIGN_DIR)/../build/flow

# The platform maps additions onto the kit's half and full adder cells, which
# left the correction adder 0.61 ns short at the slow corner after routing.
# Without the map, ABC builds the adder from gates.
export ADDER_MAP_FILE :=

# timing corners
# The slow corner is the kit's 1.60 V library at -40 C, the nearest below the
# converter's 1.62 V and the slower of the two 1.60 V temperatures. The fast
# corner is 1.95 V at -40 C, the nearest to 1.98 V.
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# buffer_ports otherwise picks the delay cell clkdlybuf4s15_1, which put
# 0.7 ns on comp1 and comp2 at the slow corner
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export NUM_CORES = 2
export OR_SEED = 1
