source [file join [file dirname [info script]] measure.tcl]

set data [measure::read_table [file join $env(SIGNOFF_DIR) ripple.dat] {time output vdda tracking margin}]
set times [dict get $data time]

# Four whole periods after two of start-up
set output [measure::phasor $times [dict get $data output] 1e6 4]
set supply [measure::phasor $times [dict get $data vdda] 1e6 4]
measure::print ripple_ua [expr {1e6 * hypot([lindex $output 0], [lindex $output 1])}]
measure::print ripple_phase_deg [measure::phase $output $supply]
measure::print supply_tone_mv [expr {1e3 * hypot([lindex $supply 0], [lindex $supply 1])}]
measure::print vbp_tracking_mv [expr {1e3 * [measure::tone $times [dict get $data tracking] 1e6 4]}]

# Cascode margin in the ripple trough
set lowest ""
foreach time $times value [dict get $data margin] {
  if {$time < 2e-6} continue
  if {$lowest eq "" || $value < $lowest} {set lowest $value}
}
measure::print cascode_margin_mv [expr {1e3 * $lowest}]
