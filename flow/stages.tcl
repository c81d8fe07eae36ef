# Jorvane logic stages in one OpenROAD session
set ::env(KEEP_VARS) 1

# run the stock stage scripts, in the stock order, on the design and Liberty loaded by the first
set scripts {
  1_synth synth_odb
  2_1_floorplan floorplan
  2_2_floorplan_macro macro_place
  2_3_floorplan_tapcell tapcell
  2_4_floorplan_pdn pdn
  3_1_place_gp_skip_io global_place_skip_io
  3_2_place_iop io_placement
  3_3_place_gp global_place
  3_4_place_resized resize
  3_5_place_dp detail_place
  4_1_cts cts
  5_1_grt global_route
}

# read the user and system CPU of this process and its children, in s
proc session_cpu { } {
  set stat [open /proc/[pid]/stat]
  set fields [split [read $stat] " "]
  close $stat
  return [expr { ([lindex $fields 13] + [lindex $fields 14] + [lindex $fields 15] + [lindex $fields 16]) / 100.0 }]
}

foreach stage $::env(JORVANE_STAGES) {
  if { ![dict exists $scripts $stage] } {
    utl::error FLW 900 "no stage $stage"
  }
  # the bench reads global routing's report only
  set ::env(SKIP_REPORT_METRICS) [expr { $stage ne "5_1_grt" }]
  set start [session_cpu]
  utl::open_metrics $::env(LOG_DIR)/$stage.json
  source $::env(SCRIPTS_DIR)/[dict get $scripts $stage].tcl
  utl::close_metrics $::env(LOG_DIR)/$stage.json
  puts [format "Stage %s CPU %.2f s" $stage [expr { [session_cpu] - $start }]]
}
