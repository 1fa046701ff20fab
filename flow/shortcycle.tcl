# Hooks of the logic's ORFS run

# ORFS sources this file as MAKE_TRACKS, POST_CTS_TCL and POST_FINAL_REPORT_TCL.
# Each stage unsets the variables of the other stages, so the one hook still set
# tells us where we are.
set hooks {}
foreach hook {MAKE_TRACKS POST_CTS_TCL POST_FINAL_REPORT_TCL} {
  if {[env_var_exists_and_non_empty $hook]} { lappend hooks $hook }
}
if {[llength $hooks] != 1} {
  error "shortcycle.tcl cannot tell its stage from the hooks set: $hooks"
}

switch [lindex $hooks 0] {
  MAKE_TRACKS {
    # The platform's tracks miss the cells' grid, which slows the router.
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
      make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
    }
    make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
    make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
  }
  POST_CTS_TCL {
    # timing repair on the built tree
    set ::clock_tree_built 1
    read_sdc $::env(SHORTCYCLE_SDC)
    estimate_parasitics -placement
    repair_timing_helper
    detailed_placement
    check_placement -verbose
  }
  POST_FINAL_REPORT_TCL {
    # worst slack of each corner
    set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
    foreach corner $::env(CORNERS) {
      foreach {check min_max} {setup -max hold -min} {
        set slack [sta::worst_slack -corner $corner $min_max]
        puts $report [format "%s %s worst slack %.4f ns" $corner $check $slack]
      }
    }
    close $report
  }
}
