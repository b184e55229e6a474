source [file join [file dirname [info script]] measure.tcl]

set data [measure::read_table [file join $env(SIGNOFF_DIR) settling.dat] {time output dump vdda}]
set times [dict get $data time]
set output [dict get $data output]

# Settle within 1 LSB of the value read late in the same hold
proc settle {step_us next_us} {
  global times output
  set final [measure::average $times $output [expr {($next_us - 0.4) * 1e-6}] [expr {($next_us - 0.05) * 1e-6}]]
  return [expr {1e9 * [measure::settling $times $output [expr {$step_us * 1e-6}] [expr {$next_us * 1e-6}] $final 5e-6]}]
}

measure::print settle_ns [settle 1 3]
measure::print settle_rise_again_ns [settle 5 7]
measure::print settle_fall_ns [settle 3 5]
measure::print settle_half_ns [settle 7 9]

# DUMP against the cells' compliance during the falling steps
set margin ""
foreach {from to} {3 5 7 9} {
  set peak [measure::peak $times [dict get $data dump] [expr {$from * 1e-6}] [expr {$to * 1e-6}]]
  set supply [measure::average $times [dict get $data vdda] [expr {$from * 1e-6}] [expr {$to * 1e-6}]]
  set headroom [expr {$supply - 0.7 - $peak}]
  if {$margin eq "" || $headroom < $margin} {set margin $headroom}
}
measure::print dump_margin_v $margin
