# Timing and power of the routed design at one Liberty corner (openroad)

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

# Constrain as after the tree: propagated clocks, port budgets from it
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1

# Write the worst paths for the reader
set report $::env(FLOW_CORNER_REPORT)
check_setup -verbose > $report.check
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $report.setup
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $report.hold
report_power -digits 6 > $report.power

# Read the total power back from the report, in W
set channel [open $report.power]
set power [read $channel]
close $channel
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power -> total] || ![string is double -strict $total]} {
    error "no total in the power report $report.power"
}

set channel [open $report w]
puts $channel "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $channel "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts $channel "power_mw = [format %.4f [expr {$total * 1e3}]]"
close $channel
