current_design dorsap_ctrl

# DORSAP_PERIOD_NS lets the typical-corner check time the same layout at 200 MHz
set clk_period 10.0
if {[info exists ::env(DORSAP_PERIOD_NS)]} {
  set clk_period $::env(DORSAP_PERIOD_NS)
}

create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set stage1 [get_ports {sh1 trk1 b1[*] hb dp dm rst}]
set stage2 [get_ports {sh2 trk2 b2[*] sd[*]}]
set user   [get_ports {d[*] df[*] valid ovr}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [get_ports {sh1 trk1 b1[*] hb dp dm rst sh2 trk2 b2[*] sd[*] clk1 clk2}]
set_load 0.020 $user

# comparators
# comp1 and comp2 come from the comparators' SR latches, which are clocked
# by clk1 and clk2, so their delay counts from the clock at those ports. The
# 2.0 ns cover the slowest decision on 1 mV (1.05 ns at ss_hot) with the
# comparator's clock buffer and the bridge, rounded up. No decision comes
# before its clock edge.
set_input_delay -max 2.0 -clock clk -reference_pin [get_ports clk1] [get_ports comp1]
set_input_delay -min 0.0 -clock clk -reference_pin [get_ports clk1] [get_ports comp1]
set_input_delay -max 2.0 -clock clk -reference_pin [get_ports clk2] [get_ports comp2]
set_input_delay -min 0.0 -clock clk -reference_pin [get_ports clk2] [get_ports comp2]

# reset
# rst_n only clears the two-register synchronizer, whose output reset_n is
# timed as recovery and removal on every other register. Its release may
# fall anywhere in the cycle, so it gets no timing of its own.
set_false_path -from [get_ports rst_n]

# CAL_EN is a static setting from the user's side, taken through a
# two-register synchronizer
set_false_path -from [get_ports cal_en]

# switch lines
# Each line is timed against its stage's comparator clock at the port,
# which follows the same clock tree, on both edges. A line must settle
# within a quarter period of the edge, leaving the drivers and the DAC the
# rest of the half cycle before the comparator fires.
set switch_budget [expr {0.25 * $clk_period}]
foreach {lines reference} [list $stage1 clk1 $stage2 clk2] {
  foreach edge {{} -clock_fall} {
    set_output_delay -max $switch_budget -clock clk {*}$edge -add_delay \
      -reference_pin [get_ports $reference] $lines
    set_output_delay -min 0.0 -clock clk {*}$edge -add_delay \
      -reference_pin [get_ports $reference] $lines
  }
}

# comparator clocks
# clk1 and clk2 are clk through an AND gate whose enable moves on the falling
# edge. OpenSTA infers no clock gating check on these gates, so each enable
# is timed at its own port: it must settle before the rise of the clock at
# that port and must not move before its fall. The clock's own path to the
# port is not data.
foreach port {clk1 clk2} {
  set_output_delay -max 0.0 -clock clk -reference_pin [get_ports $port] [get_ports $port]
  set_output_delay -min 0.0 -clock clk -clock_fall -add_delay \
    -reference_pin [get_ports $port] [get_ports $port]
}
set_false_path -from [get_ports clk] -to [get_ports {clk1 clk2}]

# user outputs
# D, DF, VALID and OVR come straight from registers and are taken by the user's
# logic on the next CLK rise, which keeps 60 % of the period for its setup
# and wiring. The controller must deliver them within 40 % of the period
# after CLK at the pin.
set_output_delay -max [expr {0.6 * $clk_period}] -clock clk $user
set_output_delay -min 0.0 -clock clk $user
