# Worst slack by corner
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "Corner: $corner"
  foreach path {max min} {
    puts $report [format "worst slack %s %.2f" $path [sta::worst_slack -corner $corner -$path]]
  }
}
close $report
