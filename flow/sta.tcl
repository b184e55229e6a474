read_db $::env(IDAC8_RESULTS)/6_final.odb
read_liberty $::env(IDAC8_LIB)
read_spef $::env(IDAC8_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(IDAC8_SDC)

# PATHS
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3

# SLACK AND COUNTS
set constraints [expr {[check_setup -verbose] ? "complete" : "incomplete"}]
set report [open $::env(IDAC8_REPORT) w]
puts $report "corner $::env(IDAC8_CORNER)"
puts $report "setup_slack_ns [sta::worst_slack -max]"
puts $report "hold_slack_ns [sta::worst_slack -min]"
puts $report "antenna_nets [check_antennas]"
puts $report "constraints $constraints"
close $report
