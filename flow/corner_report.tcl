# ----------------------------------------------------------------------------
# corner_report.tcl: worst slack at each corner, routed parasitics
# ----------------------------------------------------------------------------

# Worst slack
set summary [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $summary "corner $corner"
  foreach side {max min} {
    puts $summary "worst slack $side [format %.4f [sta::worst_slack -$side -corner $corner]]"
  }
}
close $summary

# Worst paths and constraint check
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
close [open $paths w]
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -scenes $corner -format full_clock_expanded \
      -fields {slew cap fanout} >> $paths
  }
}
check_setup -verbose > $::env(REPORTS_DIR)/6_check_setup.rpt
