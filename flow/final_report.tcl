# Corner slack and power

set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]

proc corner_section { report title } {
  set channel [open $report a]
  puts $channel "\n=========================================================================="
  puts $channel $title
  puts $channel "--------------------------------------------------------------------------"
  close $channel
}

# Toggle the data inputs 0.1 times a clk100 cycle at half duty
set_power_activity -input -activity 0.1 -duty 0.5 -clock [get_clocks clk100]

# Report each corner on the extracted routed design
foreach corner $::env(CORNERS) {
  corner_section $corner_report "$corner setup slack"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $corner_report
  corner_section $corner_report "$corner hold slack"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $corner_report
  corner_section $corner_report "$corner power"
  report_power -scene $corner -digits 5 >> $corner_report
}
