set report_path $::env(REPORTS_DIR)/6_nisref.rpt

proc report_heading { path heading } {
  set channel [open $path a]
  puts $channel "== $heading"
  close $channel
}

close [open $report_path w]

# CLOCK GATE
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
# After calibration the comparator is off and rst_n is high, so every input but the clock is static. The gate's
# output carries no edge, so the gated registers and their tree hold still, while clk keeps toggling at 32.768 kHz
# into the gate, the synchroniser and their buffers.
set_power_activity -input -activity 0
foreach gate $gates {
  set_power_activity -pins [get_pins -of_objects $gate -filter "direction == output"] -activity 0 -duty 0
}
report_heading $report_path "power typical"
report_power -scene typical -digits 4 >> $report_path
