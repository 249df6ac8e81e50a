# ------------------------------------------------------------------------------
# final_corners.tcl  ·  worst slack of each corner in the final report
# ------------------------------------------------------------------------------

# The stock final report gives the worst slack over all corners only. Each
# corner's own figure goes into the same metrics and report, from this session.
set report [open $::env(REPORTS_DIR)/6_finish.rpt a]
puts $report "\n=========================================================================="
puts $report "finish worst slack of each corner"
puts $report "--------------------------------------------------------------------------"

foreach corner $::env(CORNERS) {
    set setup [worst_slack -max -corner $corner]
    set hold  [worst_slack -min -corner $corner]
    utl::metric_float "timing__setup__ws__corner:$corner" $setup
    utl::metric_float "timing__hold__ws__corner:$corner"  $hold
    puts $report [format "%-6s setup %10.4f  hold %10.4f" $corner $setup $hold]
}

close $report
