# SLACK BY CORNER
# Recovery and removal count with setup and hold here.
set report $::env(REPORTS_DIR)/6_seq_slack.rpt
set out [open $report w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    puts $out "corner $corner setup [sta::format_time [sta::worst_slack_scene $scene max] 4]"
    puts $out "corner $corner hold [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
close $out

# PATHS
foreach corner $::env(CORNERS) {
    report_checks -corner $corner -path_delay max -group_path_count 5 -format full_clock_expanded >> $report
    report_checks -corner $corner -path_delay min -group_path_count 5 -format full_clock_expanded >> $report
}
