# Timing by corner

# Report each corner alone after extraction. This OpenROAD's report_worst_slack takes no corner,
# so the slacks are read from report_checks on one scene.
foreach corner $::env(CORNERS) {
  puts "flow: timing at the $corner corner"
  set corner_report $::env(REPORTS_DIR)/6_corner_$corner.rpt
  file delete $corner_report
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4 >> $corner_report
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4 >> $corner_report
}
