namespace eval flow_reports {}

# One corner's timing report from flow/sta.tcl, as a dict
proc flow_reports::timing {path} {
  if {![file readable $path]} {error "no timing report $path"}
  set channel [open $path]
  set text [read $channel]
  close $channel

  set report [dict create]
  foreach line [split [string trim $text] "\n"] {
    if {[llength $line] != 2} {error "garbled line in $path: $line"}
    dict set report {*}$line
  }
  foreach name {corner setup_slack_ns hold_slack_ns antenna_nets constraints} {
    if {![dict exists $report $name]} {error "no $name in $path"}
  }
  foreach name {setup_slack_ns hold_slack_ns} {
    set value [dict get $report $name]
    if {![string is double -strict $value] || abs($value) > 1e6} {error "$name in $path is not a slack: $value"}
  }
  if {![string is digit -strict [dict get $report antenna_nets]]} {error "antenna_nets in $path is not a count"}
  if {[dict get $report constraints] ne "complete"} {error "check_setup found unconstrained or unclocked paths in $path"}
  return $report
}

# Routing violations left after the last pass of the detailed router
proc flow_reports::route_violations {path} {
  if {![file readable $path]} {error "no routing log $path"}
  set channel [open $path]
  set text [read $channel]
  close $channel

  set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $text]
  if {$counts eq ""} {error "no violation count in $path"}
  if {![regexp {\[INFO DRT-0198\] Complete detail routing\.} $text]} {error "routing did not finish in $path"}
  return [lindex $counts end]
}

# Worst slack over the corners, and routing plus antenna violations
proc flow_reports::figures {timing_paths route_log} {
  if {[llength $timing_paths] == 0} {error "no timing reports"}
  set setup {}
  set hold {}
  set antennas 0
  foreach path $timing_paths {
    set report [timing $path]
    lappend setup [dict get $report setup_slack_ns]
    lappend hold [dict get $report hold_slack_ns]
    set antennas [expr {max($antennas, [dict get $report antenna_nets])}]
  }
  return [dict create \
    setup_slack_ns [tcl::mathfunc::min {*}$setup] \
    hold_slack_ns [tcl::mathfunc::min {*}$hold] \
    violations [expr {[route_violations $route_log] + $antennas}]]
}
