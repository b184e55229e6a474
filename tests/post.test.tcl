# Post scripts on synthetic waveforms with known figures, written as ngspice's wrdata writes them

# LINEARITY
# Codes come in the sweep's own order, here reversed, with the code beside each current
proc transfer {unit {bump 0} {count 256}} {
  set steps {}
  set currents {}
  set codes {}
  for {set code [expr {$count - 1}]} {$code >= 0} {incr code -1} {
    lappend steps [llength $steps]
    lappend currents [expr {($code + ($code >= 128 ? $bump : 0)) * $unit}]
    lappend codes $code
  }
  return [wrdata $steps $currents $codes]
}

case post_linearity_ideal {
  set figures [post linearity.tcl [dict create linearity.dat [transfer 5e-6]]]
  expr {[near [dict get $figures inl_lsb] 0 1e-6] && [near [dict get $figures dnl_lsb] 0 1e-6] && [near [dict get $figures full_scale_ua] 1275 1e-3]}
}

case post_linearity_major_carry {
  set figures [post linearity.tcl [dict create linearity.dat [transfer 4.9e-6 0.4]]]
  expr {[near [dict get $figures dnl_lsb] 0.4 0.01] && [near [dict get $figures full_scale_ua] [expr {255.4 * 4.9}] 1e-3]}
}

fails post_linearity_short {post linearity.tcl [dict create linearity.dat [transfer 5e-6 0 200]]} "*code 200 not read*"
fails post_linearity_twice {post linearity.tcl [dict create linearity.dat "0 0 0 5\n1 1e-6 1 5\n"]} "*code 5 read twice*"
fails post_linearity_between {post linearity.tcl [dict create linearity.dat "0 0 0 5.5\n"]} "*between codes*"
fails post_linearity_missing {post linearity.tcl {}} "*no data file*"

# RIPPLE
case post_ripple {
  set times [time_grid 6e-6 2e-9]
  set output {}
  set supply {}
  set tracking {}
  set margin {}
  foreach t $times {
    set phase [expr {2 * acos(-1) * 1e6 * $t}]
    lappend output [expr {1.275e-3 + 0.8e-6 * sin($phase + 50 * acos(-1) / 180)}]
    lappend supply [expr {1.8 + 0.05 * sin($phase)}]
    lappend tracking [expr {-1.05 + 0.03e-3 * cos($phase)}]
    lappend margin [expr {0.12 + 0.04 * sin($phase)}]
  }
  set figures [post ripple.tcl [dict create ripple.dat [wrdata $times $output $supply $tracking $margin]]]
  expr {[near [dict get $figures ripple_ua] 0.8 0.005] && [near [dict get $figures ripple_phase_deg] 50 0.5] && [near [dict get $figures supply_tone_mv] 50 0.1]
    && [near [dict get $figures vbp_tracking_mv] 0.03 0.001] && [near [dict get $figures cascode_margin_mv] 80 0.5]}
}

# SUPPLY
case post_supply {
  set times [time_grid 9e-6 10e-9]
  set supply {}
  set output {}
  foreach t $times {
    lappend supply [expr {$t < 5e-6 ? 1.305e-3 : 1.306e-3}]
    lappend output [expr {$t < 5e-6 ? 0.64e-3 : 1.275e-3}]
  }
  near [dict get [post supply.tcl [dict create supply.dat [wrdata $times $supply $output]]] extra_ua] 30 0.01
}

# SETTLING
# Steps with 40, 60, 30 and 20 ns time constants; DUMP peaks at 0.95 V after the fall.
case post_settling {
  set times [time_grid 9e-6 1e-9]
  set output {}
  set dump {}
  set supply {}
  foreach t $times {
    if {$t < 1e-6} {
      set value 0
    } elseif {$t < 3e-6} {
      set value [expr {1.275e-3 * (1 - exp(-($t - 1e-6) / 40e-9))}]
    } elseif {$t < 5e-6} {
      set value [expr {1.275e-3 * exp(-($t - 3e-6) / 60e-9)}]
    } elseif {$t < 7e-6} {
      set value [expr {1.275e-3 * (1 - exp(-($t - 5e-6) / 30e-9))}]
    } else {
      set value [expr {0.64e-3 + 0.635e-3 * exp(-($t - 7e-6) / 20e-9)}]
    }
    lappend output $value
    lappend dump [expr {abs($t - 3.1e-6) < 0.5e-9 ? 0.95 : 0.8}]
    lappend supply 1.8
  }
  set figures [post settling.tcl [dict create settling.dat [wrdata $times $output $dump $supply]]]
  expr {[near [dict get $figures settle_ns] [expr {40 * log(255)}] 1.5]
    && [near [dict get $figures settle_fall_ns] [expr {60 * log(255)}] 1.5]
    && [near [dict get $figures settle_half_ns] [expr {20 * log(127)}] 1.5]
    && [near [dict get $figures dump_margin_v] 0.15 1e-6]}
}

# STABILITY
# Four loops with margins that differ, so the worst is picked whichever case holds it.
proc loop_file {second_pole} {
  set rows ""
  for {set k 0} {$k <= 140} {incr k} {
    set frequency [expr {100 * pow(10, $k / 20.0)}]
    set a [expr {$frequency / 1e3}]
    set b [expr {$frequency / $second_pole}]
    set real [expr {1 - $a * $b}]
    set imaginary [expr {$a + $b}]
    set norm [expr {$real ** 2 + $imaginary ** 2}]
    append rows " $frequency [expr {1000 * $real / $norm}] $frequency [expr {-1000 * $imaginary / $norm}]\n"
  }
  return $rows
}

foreach worst {code0_0v3 code255_0v9} {
  case post_stability_worst_$worst {
    set files [dict create]
    foreach case {code0_0v3 code0_0v9 code255_0v3 code255_0v9} {
      dict set files stability_$case.dat [loop_file [expr {$case eq $worst ? 1e6 : 10e6}]]
    }
    set figures [post stability.tcl $files]
    expr {[near [dict get $figures phase_margin_deg] [dict get $figures margin_${worst}_deg] 1e-6]
      && [dict get $figures phase_margin_deg] < 60}
  }
}

fails post_stability_missing_case {
  post stability.tcl [dict create stability_code0_0v3.dat [loop_file 1e6]]
} "*no data file*"

# TEST PIN ABOVE IOUT
# Levels of IOUT and ITEST in the four windows: test mode off then on, ITEST at 0.6 then 0.9 V
proc itest_run {levels} {
  set times [time_grid 12e-6 10e-9]
  set columns {{} {}}
  foreach t $times {
    set window [expr {min(3, int($t / 3e-6))}]
    set level [lindex $levels $window]
    for {set i 0} {$i < 2} {incr i} {
      lset columns $i [concat [lindex $columns $i] [lindex $level $i]]
    }
  }
  return [dict create itest.dat [wrdata $times {*}$columns]]
}

# The off figures largest in the first case and the on figures in the second
foreach {name levels iout leakage} {
  off_worst {{1.275e-3 0} {1.2755e-3 -0.4e-6} {1.195e-3 80e-6} {1.1951e-3 79.8e-6}} 0.1 0.08
  on_worst {{1.275e-3 0} {1.2751e-3 -0.1e-6} {1.195e-3 80e-6} {1.1954e-3 79.7e-6}} 0.08 0.08
} {
  case post_itest_$name {
    set figures [post itest.tcl [itest_run $levels]]
    expr {[near [dict get $figures iout_error_lsb] $iout 1e-6] && [near [dict get $figures leakage_lsb] $leakage 1e-6]}
  }
}

# The selected segment's own compliance is not leakage
case post_itest_modes {
  set figures [post itest.tcl [itest_run {{1.275e-3 0} {1.2755e-3 -0.4e-6} {1.195e-3 80e-6} {1.1951e-3 79e-6}}]]
  expr {[near [dict get $figures iout_error_off_lsb] 0.1 1e-6] && [near [dict get $figures iout_error_on_lsb] 0.02 1e-6]
    && [near [dict get $figures leakage_off_lsb] 0.08 1e-6] && [near [dict get $figures leakage_on_lsb] 0.02 1e-6]
    && [near [dict get $figures selected_shift_lsb] -0.2 1e-6]}
}

fails post_itest_never_selected {post itest.tcl [itest_run {{1.275e-3 0} {1.275e-3 0} {1.275e-3 0} {1.275e-3 0}}]} "*not one segment*"
fails post_itest_no_pin_current {
  set run [itest_run {{1.275e-3 0} {1.2755e-3 0} {1.195e-3 80e-6} {1.1951e-3 79e-6}}]
  set rows {}
  foreach row [split [string trim [dict get $run itest.dat]] "\n"] {lappend rows [join [lrange $row 0 1] " "]}
  post itest.tcl [dict create itest.dat [join $rows "\n"]]
} "*expected 4*"
fails post_itest_missing {post itest.tcl {}} "*no data file*"
