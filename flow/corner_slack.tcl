# Worst slack of each corner

set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]

# worst setup and hold slack of each path group, one corner at a time
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set file [open $corner_report a]
    puts $file "\n=========================================================================="
    puts $file "$corner report_checks -path_delay $delay"
    puts $file "--------------------------------------------------------------------------"
    close $file
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_report
  }
}
