# Counter readings of the integration-method runs and the figure reader of the crossing runs

source [file join $root crossings counter.tcl]
source [file join $root crossings figures.tcl]

# COUNTER
# A strobe every 200 ns from 100 ns, and four bits that follow a list of counts, one per hold
proc counter_signals {counts {supply 1.8}} {
  set times {}
  set strobe {}
  set bits {{} {} {} {}}
  set selects [lrepeat 15 {}]
  set step 10e-9
  set stop [expr {100e-9 + 200e-9 * ([llength $counts] - 2) + 150e-9}]
  for {set i 0} {$i * $step <= $stop} {incr i} {
    set time [expr {$i * $step}]
    lappend times $time
    set phase [expr {$time < 100e-9 ? -1 : fmod($time - 100e-9, 200e-9)}]
    lappend strobe [expr {$phase >= 0 && $phase < 50e-9 ? $supply : 0.0}]
    set hold [expr {$time < 100e-9 ? 0 : int(($time - 100e-9) / 200e-9) + 1}]
    set count [lindex $counts [expr {min($hold, [llength $counts] - 1)}]]
    for {set bit 0} {$bit < 4} {incr bit} {
      lset bits $bit [concat [lindex $bits $bit] [expr {($count >> $bit) & 1 ? $supply : 0.0}]]
    }
    for {set segment 1} {$segment <= 15} {incr segment} {
      set index [expr {$segment - 1}]
      lset selects $index [concat [lindex $selects $index] [expr {$count == $segment ? $supply : 0.0}]]
    }
  }
  return [list $times $strobe $bits $selects]
}

proc judge_counts {counts} {
  lassign [counter_signals $counts] times strobe bits selects
  return [counter::judge [counter::readings $times $strobe $bits $selects 1.8 20e-9]]
}

case counter_clean {
  set result [judge_counts {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0 1 2}]
  expr {[dict get $result strobes] == 18 && [dict get $result wrong_counts] == 0 && [dict get $result first_wrong_strobe] == -1}
}

case counter_double_step {
  set result [judge_counts {0 1 2 3 5 6 7}]
  expr {[dict get $result wrong_counts] == 3 && [dict get $result double_counts] == 1 && [dict get $result first_wrong_strobe] == 4}
}

case counter_missed_step {
  set result [judge_counts {0 1 1 2 3}]
  expr {[dict get $result wrong_counts] == 3 && [dict get $result double_counts] == 0 && [dict get $result first_wrong_strobe] == 2}
}

case counter_select_disagrees {
  lassign [counter_signals {0 1 2 3}] times strobe bits selects
  lset selects 4 [lrepeat [llength $times] 1.8]
  set result [counter::judge [counter::readings $times $strobe $bits $selects 1.8 20e-9]]
  expr {[dict get $result select_errors] == 4 && [dict get $result wrong_counts] == 0}
}

fails counter_no_strobe {
  lassign [counter_signals {0 1 2}] times strobe bits selects
  counter::readings $times [lrepeat [llength $times] 0.0] $bits $selects 1.8 20e-9
} "*no strobe edge*"

fails counter_half_level {
  lassign [counter_signals {0 1 2}] times strobe bits selects
  lset bits 2 [lrepeat [llength $times] 0.9]
  counter::readings $times $strobe $bits $selects 1.8 20e-9
} "*undecided level*"

# FIGURES
case figures_in_order {
  set figures [figures::parse "Note: no compatibility\nphase_margin_deg = 62.5\nNo. of Data Rows : 141\nextra_ua = -1.5e-3\n"]
  expr {$figures eq {phase_margin_deg 62.5 extra_ua -1.5e-3}}
}

fails figures_not_a_number {figures::parse "ripple_ua = nan\n"} "*ripple_ua is not a number*"
fails figures_garbled {figures::parse "settle_ns = 12..5\n"} "*settle_ns is not a number*"
fails figures_none {figures::parse "Note: Simulation executed from .control section\n"} "*no figures*"

case figures_ngspice_error {
  expr {[figures::ngspice_errors "Note: ok\nError: no such vector vdda\n"] eq "Error: no such vector vdda" && [figures::ngspice_errors "Note: ok\n"] eq ""}
}
