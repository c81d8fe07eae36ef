# Worst slack by corner
set stage [expr {[design_is_routed] ? "6_finish" : "5_global_route"}]
set report [open $::env(REPORTS_DIR)/${stage}_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "Corner: $corner"
  foreach path {max min} {
    puts $report [format "worst slack %s %.2f" $path [sta::worst_slack -corner $corner -$path]]
  }
}
close $report
