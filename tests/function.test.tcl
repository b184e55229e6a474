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

# Gate rail of the same run: deficit below VDDA (V) at time t (us), from a lambda of t
proc function_run {unit order {rail {t {expr {0.003}}}}} {
  set times {}
  set output {}
  set test {}
  set supply {}
  set gate {}
  for {set i 0} {$i <= [expr {int([schedule::stop] / 0.01)}]} {incr i} {
    set t [expr {$i * 0.01}]
    lassign [ideal $t $unit $order] value tested
    lappend times [expr {$t * 1e-6}]
    lappend output $value
    lappend test $tested
    lappend supply 1.8
    lappend gate [expr {1.8 - [apply $rail $t]}]
  }
  return [dict create function.dat [wrdata $times $output $test $supply $gate]]
}

# Rail that drops by the next of dips at each full-scale step and decays with tau (us)
proc pumped {dips tau} {
  set model {{t dips tau} {
    set deficit 0.003
    foreach {start code} [schedule::full_scale_steps] dip $dips {
      if {$t >= $start} {set deficit [expr {$deficit + $dip * exp(-($t - $start) / $tau)}]}
    }
    return $deficit
  }}
  return [list t "apply [list $model] \$t [list $dips] $tau"]
}

set in_order {}
for {set k 0} {$k < 15} {incr k} {lappend in_order $k}

case post_function_ideal {
  set figures [post function.tcl [function_run 5e-6 $in_order]]
  expr {[near [dict get $figures code_error_lsb] 0 1e-6] && [near [dict get $figures full_scale_error_pct] 0 1e-6]
    && [near [dict get $figures zero_error_lsb] 0 1e-6] && [near [dict get $figures test_error_lsb] 0 1e-6]
    && [near [dict get $figures test_select_error_lsb] 0 1e-6] && [near [dict get $figures vgate_rest_mv] 3 1e-6]
    && [near [dict get $figures vgate_dip_mv] 0 1e-6] && [near [dict get $figures vgate_recovery_mv] 0 1e-6]}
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

# GATE RAIL
case post_function_steps_listed {
  expr {[llength [schedule::full_scale_steps]] == 10}
}

# A fast rail, so the dip is each step's own and nothing is left at the end of a hold; the
# deepest step first and last
foreach dips {{0.09 0.02 0.05 0.03 0.01} {0.01 0.02 0.05 0.03 0.09}} {
  case post_function_rail_dip_[lsearch $dips 0.09] {
    set figures [post function.tcl [function_run 5e-6 $in_order [pumped $dips 0.05]]]
    expr {[near [dict get $figures vgate_dip_mv] 90 0.01] && [near [dict get $figures vgate_recovery_mv] 0 0.01]}
  }
}

# A rail that never recovers adds every step, and the end of the last hold keeps it all
case post_function_rail_held {
  set figures [post function.tcl [function_run 5e-6 $in_order [pumped {0.02 0.02 0.02 0.02 0.02} 1e9]]]
  expr {[near [dict get $figures vgate_dip_mv] 100 0.01] && [near [dict get $figures vgate_recovery_mv] 100 0.01]
    && [near [dict get $figures code_error_lsb] 0 1e-6]}
}

# With a 1 us time constant, the end of each hold keeps exp(-1.92) to exp(-1.72) of its step
case post_function_rail_recovery {
  set figures [post function.tcl [function_run 5e-6 $in_order [pumped {0.05 0 0 0 0} 1.0]]]
  set recovery [dict get $figures vgate_recovery_mv]
  expr {[near [dict get $figures vgate_dip_mv] 50 0.01] && $recovery > 50 * exp(-1.92) && $recovery < 50 * exp(-1.72)}
}

fails post_function_no_rail {
  set run [function_run 5e-6 $in_order]
  set rows {}
  foreach row [split [string trim [dict get $run function.dat]] "\n"] {lappend rows [join [lrange $row 0 5] " "]}
  post function.tcl [dict create function.dat [join $rows "\n"]]
} "*expected 8*"
