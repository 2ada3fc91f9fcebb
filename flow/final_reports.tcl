set report_path $::env(REPORTS_DIR)/6_nisref.rpt

proc report_heading { path heading } {
  set channel [open $path a]
  puts $channel "== $heading"
  close $channel
}

close [open $report_path w]

# CLOCK GATES
set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *]
report_heading $report_path "clock gates [llength $gates]"

report_heading $report_path "time unit [sta::unit_scale_abbrev_suffix time]"

# SLACK AT EACH TIMING CORNER
foreach corner {slow fast} {
  foreach check {max min} {
    report_heading $report_path "slack $corner $check"
    report_checks -path_delay $check -scenes $corner -format slack_only -digits 4 >> $report_path
  }
}

# POWER IN DONE
# After calibration the comparator is off and rst_n is high, so every input but the clock is static. The gates'
# outputs carry no edge, so the gated registers, the divider and their trees hold still, while clk keeps toggling
# at 32.768 kHz into the gates, the synchroniser and their buffers. Activities are given as densities per clk
# period, since the divider's clocks are constrained faster than they run.
set divider_gate [get_cells divider_gate.gate]
set main_gate [get_cells clock_gate.gate]
set stages [llength [get_cells divider.stage*]]
set period [get_property [get_clocks clk] period]

proc gate_output { gate } {
  return [get_pins -of_objects $gate -filter "direction == output"]
}

proc set_divider_activity { stages period running } {
  for {set k 0} {$k < $stages} {incr k} {
    set density [expr {$running ? pow(2.0, -$k) / $period : 0.0}]
    set_power_activity -pins [get_pins "divider.stage\[$k\].toggle*/Q"] -density $density -duty 0.5
  }
}

set_power_activity -input -density 0
foreach gate $gates {
  set_power_activity -pins [gate_output $gate] -density 0 -duty 0
}
set_divider_activity $stages $period 0
report_heading $report_path "power typical"
report_power -scene typical -digits 4 >> $report_path

# POWER WHILE TRACKING
# In DONE with recal_en high the divider's gate passes every clock edge, and stage k toggles once in 2^k periods.
set_power_activity -pins [gate_output $divider_gate] -density [expr {2.0 / $period}] -duty 0.5
set_divider_activity $stages $period 1
report_heading $report_path "power typical recal"
report_power -scene typical -digits 4 >> $report_path

# POWER WITH THE SEARCH CLOCK RUNNING
# A tracking trial clocks the search registers as the power-up search does, with the divider stopped.
set_power_activity -pins [gate_output $divider_gate] -density 0 -duty 0
set_divider_activity $stages $period 0
set_power_activity -pins [gate_output $main_gate] -density [expr {2.0 / $period}] -duty 0.5
report_heading $report_path "power typical search"
report_power -scene typical -digits 4 >> $report_path
