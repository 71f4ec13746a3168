# Worst slack and power at each corner

# Write a setup and a hold line for each corner, in ns
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $report [format "%s setup %.4f" $corner [worst_slack -corner $corner -max]]
    puts $report [format "%s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
close $report

# Write the total power of each corner, in W
# The clock comes from the constraints at 1 MHz, and every other net takes the
# default activity of the power report, so this is an estimate.
set report [open $::env(REPORTS_DIR)/6_corner_power.rpt w]
foreach corner $::env(CORNERS) {
    set total [lindex [sta::design_power [sta::find_scene $corner]] 3]
    puts $report [format "%s power %.6e" $corner $total]
}
close $report
