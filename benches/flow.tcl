set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches flow_reports.tcl]

# The flow runs in build/flow and checks its own tools.
if {[catch {exec tclsh [file join $root flow run.tcl] 2>@1} message]} {
  error "flow/run.tcl failed: $message"
}

set work [file join $root build flow]
set timing [list [file join $work timing_slow.rpt] [file join $work timing_fast.rpt]]
set route_log [file join $work logs sky130hd idac8_logic base 5_2_route.log]
set figures [flow_reports::figures $timing $route_log]
puts "setup_slack_ns = [format %.4f [dict get $figures setup_slack_ns]]"
puts "hold_slack_ns = [format %.4f [dict get $figures hold_slack_ns]]"
puts "violations = [dict get $figures violations]"

