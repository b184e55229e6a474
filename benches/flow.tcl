set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches flow_reports.tcl]
source [file join $root benches logic_sim.tcl]

# TOOLS
# The flow checks its own, and Icarus is wanted after it.
foreach tool {iverilog vvp} {
  if {[auto_execok $tool] eq ""} {error "$tool is not on the PATH"}
}

# FLOW
if {[catch {exec tclsh [file join $root flow run.tcl] 2>@1} message]} {
  error "flow/run.tcl failed: $message"
}
set work [file join $root build flow]
set results [file join $work results sky130hd idac8_logic base]

# ROUTED NETLIST IN THE LOGIC TESTBENCH
# The kit's functional cell models carry no delays, and any mismatch fails the bench.
set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set sources [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] \
  [file join $results 6_final.v]]
set output [logic_sim::run [file join $work gate_sim] $sources -DFUNCTIONAL -DUNIT_DELAY=]
set figures [logic_sim::figures $output]
if {[dict get $figures failures] != 0 || [dict get $figures reset_unknowns] != 0} {
  error "the routed netlist fails the logic testbench: $figures\n[join [logic_sim::mismatches $output] \n]"
}

# SLACK AND VIOLATIONS
set timing [list [file join $work timing_slow.rpt] [file join $work timing_fast.rpt]]
set route_log [file join $work logs sky130hd idac8_logic base 5_2_route.log]
set figures [flow_reports::figures $timing $route_log]
puts "setup_slack_ns = [format %.4f [dict get $figures setup_slack_ns]]"
puts "hold_slack_ns = [format %.4f [dict get $figures hold_slack_ns]]"
puts "violations = [dict get $figures violations]"
