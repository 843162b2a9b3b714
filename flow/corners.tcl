# ------------------------------------------------------------------------------
# corners.tcl  worst slack and paths at each corner
# ------------------------------------------------------------------------------

set slack_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
set paths_file $::env(REPORTS_DIR)/6_corner_paths.rpt
close [open $paths_file w]

foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -corner $corner -max]
    set hold  [sta::worst_slack -corner $corner -min]
    puts $slack_file [format "%-4s setup_slack_ns = %.4f" $corner $setup]
    puts $slack_file [format "%-4s hold_slack_ns  = %.4f" $corner $hold]

    foreach delay {max min} {
        report_checks -scenes $corner -path_delay $delay -format full_clock_expanded >> $paths_file
    }
}

close $slack_file
