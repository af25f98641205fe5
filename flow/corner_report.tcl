# ---------------------------------------------------------------------------
# corner_report.tcl: worst slack of the final design at each corner
# ---------------------------------------------------------------------------
# Sourced by the flow after its final report, with the extracted
# parasitics read. Writes 6_corner_slack.rpt beside the flow's reports.
set corner_file [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set corner_handle [open $corner_file w]
puts $corner_handle "# check corner worst_slack_ns"
foreach corner $::env(CORNERS) {
    puts $corner_handle [format "setup %-5s %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts $corner_handle [format "hold  %-5s %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $corner_handle
