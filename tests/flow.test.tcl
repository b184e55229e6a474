source [file join $root benches flow_reports.tcl]

set flow_cases [file join $root tests cases]
set flow_slow [file join $flow_cases timing_slow.rpt]
set flow_fast [file join $flow_cases timing_fast.rpt]
set flow_route [file join $flow_cases route.log]

# TIMING REPORTS
case flow_timing_reads {
  set report [flow_reports::timing $flow_slow]
  expr {[dict get $report corner] eq "slow" && [near [dict get $report setup_slack_ns] 17.706 1e-3]
    && [near [dict get $report hold_slack_ns] 0.540 1e-3] && [dict get $report antenna_nets] == 0}
}

fails flow_timing_missing {flow_reports::timing [file join $flow_cases timing_typical.rpt]} "no timing report*"
fails flow_timing_garbled {flow_reports::timing [file join $flow_cases timing_garbled.rpt]} "setup_slack_ns*is not a slack*"
fails flow_timing_unconstrained {
  flow_reports::timing [file join $flow_cases timing_unconstrained.rpt]
} "check_setup found*"
fails flow_timing_wrong_file {flow_reports::timing $flow_route} "garbled line*"

# ROUTING LOG
case flow_route_last_pass {expr {[flow_reports::route_violations $flow_route] == 3}}
fails flow_route_unfinished {
  flow_reports::route_violations [file join $flow_cases route_unfinished.log]
} "routing did not finish*"
fails flow_route_no_count {flow_reports::route_violations $flow_slow} "no violation count*"

# WORST OVER THE CORNERS
# The slow report has the worse setup slack and the fast one the worse hold slack and two antenna nets.
foreach {name paths} [list slow_first [list $flow_slow $flow_fast] fast_first [list $flow_fast $flow_slow]] {
  case flow_worst_$name {
    set figures [flow_reports::figures $paths $flow_route]
    expr {[near [dict get $figures setup_slack_ns] 17.706 1e-3] && [near [dict get $figures hold_slack_ns] -0.0312 1e-6]
      && [dict get $figures violations] == 5}
  }
}
fails flow_no_reports {flow_reports::figures {} $flow_route} "no timing reports"
