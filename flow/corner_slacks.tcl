# Worst slacks at each corner

# write them beside the flow's reports, after the final extraction
set report [open $::env(REPORTS_DIR)/6_corner_slacks.txt w]
foreach corner $::env(CORNERS) {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    puts $report [format "%s setup %.4f hold %.4f" $corner $setup $hold]
}
close $report
