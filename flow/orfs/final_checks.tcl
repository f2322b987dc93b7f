# After the final report (extracted parasitics read): the figures that benches/flow.py reads,
# in reports/.../6_lethe_checks.rpt. Worst setup and hold slack at each corner alone, and
# the antenna check of the final routed design. The constraints in force are written beside
# it, so that the bench can see that the 5 % derate was applied.
write_sdc $::env(REPORTS_DIR)/6_final_constraints.sdc
set antenna_nets [check_antennas]
set report [open $::env(REPORTS_DIR)/6_lethe_checks.rpt w]
foreach corner $::env(CORNERS) {
    puts $report [format "setup_slack_%s_ns %.4f" $corner [worst_slack -corner $corner -max]]
    puts $report [format "hold_slack_%s_ns %.4f" $corner [worst_slack -corner $corner -min]]
}
puts $report "antenna_nets $antenna_nets"
close $report
