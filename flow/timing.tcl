source $::env(SCRIPTS_DIR)/load.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

# the routed layout with its extracted parasitics
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set user_ports [get_ports {d[*] df[*] valid ovr}]
set period [get_property [get_clocks clk] period]
set stem $::env(REPORTS_DIR)/$::env(TIMING_REPORT)
set report [open $stem.rpt w]
puts $report "period $period"

proc worst_slack {corner side} {
  set ends [find_timing_paths -corner $corner -path_delay $side -sort_by_slack]
  if {[llength $ends] == 0} {
    error "no $side path at corner $corner"
  }
  return [sta::format_time [[lindex $ends 0] slack] 4]
}

# slack and clock-to-output at each corner
# The arrival of a path launched by CLK rise is its delay from that edge at
# the pin. Any other launch stops the report.
foreach name $::env(CORNERS) {
  puts $report "slack $name setup [worst_slack $name max] hold [worst_slack $name min]"
  foreach port $user_ports {
    set port_name [get_name $port]
    set line "output $name $port_name"
    foreach side {min max} {
      set ends [find_timing_paths -corner $name -path_delay $side -to $port]
      if {[llength $ends] == 0} {
        error "no $side path to $port_name at corner $name"
      }
      set path [[lindex $ends 0] path]
      if {![regexp {^\S+ \S+ \S+ clk \^ } [$path tag]]} {
        error "$port_name is not launched by clk rise at corner $name: [$path tag]"
      }
      append line " $side [sta::format_time [$path arrival] 4]"
    }
    puts $report $line
  }
}
foreach port $user_ports {
  puts $report "load [get_name $port] [format %.1f [expr {[sta::port_ext_pin_cap $port max] * 1e15}]]"
}
close $report

# worst paths for the reader
close [open ${stem}_paths.rpt w]
foreach name $::env(CORNERS) {
  report_checks -corner $name -path_delay max -format full_clock_expanded >> ${stem}_paths.rpt
  report_checks -corner $name -path_delay min -format full_clock_expanded >> ${stem}_paths.rpt
}
