# Code sequence of the function testbench, read by its stimulus writer and its post script.

namespace eval schedule {
  variable ramp_us 10.0      ;# VDDA and VDDD from 0 V
  variable reset_us 20.0     ;# RST_N released
  variable first_us 75.0     ;# first code, after VBP has settled from power-up
  variable hold_us 2.0
  variable edge_ns 1.0
  variable read_us 0.2       ;# each reading averages the end of its hold
  variable guard_us 0.02     ;# and stops this far ahead of the next edge

  # Rising and falling steps, the major carries among them. The endpoints come last, so the
  # line they set is read after VBP has settled from power-up. The full-scale steps alternate
  # so that the gate rail is pumped as hard as any code sequence can pump it.
  variable codes {128 127 64 191 16 15 112 240 1 254 0 255 0 255 0 255}

  # Test mode: strobes 1 to 7 at code 112, where those segments are on and 8 to 15 are off,
  # so a select bus in the wrong order moves IOUT by the wrong amount; strobes 8 to 15 at 240.
  variable strobe_us 1.0
  variable test_codes {112 112 112 112 112 112 112 240 240 240 240 240 240 240 240}
}

# Start of each code's hold, in us
proc schedule::code_starts {} {
  variable first_us
  variable hold_us
  variable codes
  set starts {}
  for {set i 0} {$i < [llength $codes]} {incr i} {
    lappend starts [expr {$first_us + $i * $hold_us}]
  }
  return $starts
}

# Holds that start with a step between codes 0 and 255, as {start code} pairs
proc schedule::full_scale_steps {} {
  variable codes
  set steps {}
  set previous 0
  foreach start [code_starts] code $codes {
    if {($previous == 0 && $code == 255) || ($previous == 255 && $code == 0)} {
      lappend steps $start $code
    }
    set previous $code
  }
  return $steps
}

# Test mode timing: enable, one strobe per segment, then disable and one last hold
proc schedule::test_start {} {
  variable first_us
  variable hold_us
  variable codes
  return [expr {$first_us + [llength $codes] * $hold_us}]
}

proc schedule::strobe_rise {count} {
  variable strobe_us
  return [expr {[test_start] + 0.5 * $strobe_us + ($count - 1) * $strobe_us}]
}

# Readings in test mode end before the next strobe's code is set
proc schedule::test_read_end {count} {
  variable strobe_us
  return [expr {[strobe_rise $count] + 0.5 * $strobe_us}]
}

proc schedule::test_end {} {
  variable test_codes
  return [expr {[strobe_rise [llength $test_codes]] + 1.0}]
}

proc schedule::stop {} {
  variable hold_us
  return [expr {[test_end] + $hold_us}]
}
