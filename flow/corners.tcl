# worst slack at each corner, and what the router left open, for tools/flow.py
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

foreach corner $::env(CORNERS) {
  puts $report "$corner setup_ns [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $report "$corner hold_ns [format %.4f [sta::worst_slack -corner $corner -min]]"
}

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted_nets $unrouted"

check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log
puts $report "antenna_nets [ant::antenna_violation_count]"

close $report
