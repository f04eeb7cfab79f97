# worst setup and hold slack at each corner on the extracted parasitics,
# each followed by its path
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set slack [sta::worst_slack -$delay -scene $corner]
    set file [open $corner_report a]
    puts $file [format "%s %s slack %.4f" $corner $check $slack]
    close $file
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded >> $corner_report
  }
}
