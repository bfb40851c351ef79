# ============================================================================
# corner_slack.tcl  Worst setup and hold slack of each corner
# ============================================================================

set report [open $::env(REPORTS_DIR)/corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -max -corner $corner]
    set hold  [sta::worst_slack -min -corner $corner]
    puts $report [format "%-6s setup %.4f hold %.4f" $corner $setup $hold]
}
close $report
