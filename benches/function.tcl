source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] function_schedule.tcl]

set data [measure::read_table [file join $env(SIGNOFF_DIR) function.dat] {time output test vdda vgate}]
set times [dict get $data time]
set output [dict get $data output]
set test [dict get $data test]
set rail_deficit {}
foreach supply [dict get $data vdda] rail [dict get $data vgate] {
  lappend rail_deficit [expr {$supply - $rail}]
}

# Average over the end of a hold, stopping short of the next edge
proc reading {values end_us} {
  global times
  set to [expr {($end_us - $schedule::guard_us) * 1e-6}]
  set from [expr {$to - $schedule::read_us * 1e-6}]
  return [measure::average $times $values $from $to]
}

# CODE SEQUENCE
# The code before the first step is 0 too, read just ahead of it.
set readings [dict create 0 [list [reading $output $schedule::first_us]]]
foreach start [schedule::code_starts] code $schedule::codes {
  dict lappend readings $code [reading $output [expr {$start + $schedule::hold_us}]]
}
dict lappend readings 240 [reading $output [schedule::stop]]

foreach code {0 255} {
  if {![dict exists $readings $code]} {error "the sequence does not hold code $code"}
}
set zero [lindex [dict get $readings 0] end]
set full [lindex [dict get $readings 255] end]
set lsb [expr {($full - $zero) / 255.0}]
if {$lsb <= 0} {error "no output current: code 255 reads [expr {$full * 1e6}] uA"}

set code_error 0.0
dict for {code values} $readings {
  foreach value $values {
    set error [expr {abs(($value - $zero) / $lsb - $code)}]
    if {$error > $code_error} {set code_error $error}
  }
}

# TEST MODE
# Each strobe moves one segment to ITEST: ITEST must read 16 LSB and IOUT the code less that segment.
set test_error 0.0
set select_error 0.0
set count 0
foreach code $schedule::test_codes {
  incr count
  set end [schedule::test_read_end $count]
  set tested [reading $test $end]
  set remaining [reading $output $end]

  set read_error [expr {abs($tested / $lsb - 16)}]
  set left_error [expr {abs(($remaining - $zero) / $lsb - ($code - 16))}]
  set select_error [expr {max($select_error, $read_error, $left_error)}]

  # Segment's own step at IOUT, against the same code read with test mode off
  set step [expr {[lindex [dict get $readings $code] 0] - $remaining}]
  set test_error [expr {max($test_error, abs($tested - $step) / $lsb)}]
}

# GATE RAIL
# Each full-scale step draws the switch gates' charge from VGATE. The dip is the rail's lowest
# point during the hold after a step and the recovery what is left at its end, both against
# the rail just ahead of the first code.
set rest [reading $rail_deficit $schedule::first_us]
set steps [schedule::full_scale_steps]
if {[llength $steps] == 0} {error "the sequence has no full-scale step"}
set dip 0.0
set recovery 0.0
foreach {start code} $steps {
  set end [expr {$start + $schedule::hold_us}]
  set lowest [measure::peak $times $rail_deficit [expr {$start * 1e-6}] [expr {$end * 1e-6}]]
  set dip [expr {max($dip, $lowest - $rest)}]
  set recovery [expr {max($recovery, [reading $rail_deficit $end] - $rest)}]
}

measure::print code_error_lsb $code_error
measure::print full_scale_error_pct [expr {abs($full / 1.275e-3 - 1) * 100}]
measure::print zero_error_lsb [expr {abs($zero) / 5e-6}]
measure::print test_error_lsb $test_error
measure::print test_select_error_lsb $select_error
measure::print vgate_rest_mv [expr {1e3 * $rest}]
measure::print vgate_dip_mv [expr {1e3 * $dip}]
measure::print vgate_recovery_mv [expr {1e3 * $recovery}]
