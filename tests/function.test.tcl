# Function post script on synthetic runs built from the testbench's own schedule

source [file join $root benches function_schedule.tcl]

# Output and test currents at time t (us) of an ideal DAC with the given unit current.
# order maps strobe count to the unary segment it selects.
proc ideal {t unit order} {
  set test_start [schedule::test_start]
  set count [llength $schedule::test_codes]
  set selected -1
  if {$t < $schedule::first_us} {
    set code 0
  } elseif {$t < $test_start} {
    set code [lindex $schedule::codes [expr {int(($t - $schedule::first_us) / $schedule::hold_us)}]]
  } else {
    set code [lindex $schedule::test_codes 0]
    for {set k 1} {$k <= $count} {incr k} {
      if {$t >= [schedule::strobe_rise $k] - 0.5} {set code [lindex $schedule::test_codes [expr {$k - 1}]]}
      if {$t >= [schedule::strobe_rise $k] && $t < [schedule::test_end]} {set selected [lindex $order [expr {$k - 1}]]}
    }
  }
  set output [expr {$code * $unit}]
  set test 0.0
  if {$selected >= 0} {
    set test [expr {16 * $unit}]
    if {($code >> 4) > $selected} {set output [expr {$output - 16 * $unit}]}
  }
  return [list $output $test]
}

proc function_run {unit order} {
  set times {}
  set output {}
  set test {}
  for {set i 0} {$i <= [expr {int([schedule::stop] / 0.01)}]} {incr i} {
    set t [expr {$i * 0.01}]
    lassign [ideal $t $unit $order] value tested
    lappend times [expr {$t * 1e-6}]
    lappend output $value
    lappend test $tested
  }
  return [dict create function.dat [wrdata $times $output $test]]
}

set in_order {}
for {set k 0} {$k < 15} {incr k} {lappend in_order $k}

case post_function_ideal {
  set figures [post function.tcl [function_run 5e-6 $in_order]]
  expr {[near [dict get $figures code_error_lsb] 0 1e-6] && [near [dict get $figures full_scale_error_pct] 0 1e-6]
    && [near [dict get $figures zero_error_lsb] 0 1e-6] && [near [dict get $figures test_error_lsb] 0 1e-6]
    && [near [dict get $figures test_select_error_lsb] 0 1e-6]}
}

# Units at 4 uA lie on their own endpoint line, so only the absolute figure moves
case post_function_low_units {
  set figures [post function.tcl [function_run 4e-6 $in_order]]
  expr {[near [dict get $figures code_error_lsb] 0 1e-6] && [near [dict get $figures full_scale_error_pct] 20 1e-6]}
}

case post_function_reversed_select {
  set figures [post function.tcl [function_run 5e-6 [lreverse $in_order]]]
  near [dict get $figures test_select_error_lsb] 16 1e-6
}

fails post_function_dead {post function.tcl [function_run 0 $in_order]} "*no output current*"
