# LINEARITY
set line {}
for {set code 0} {$code < 256} {incr code} {lappend line [expr {$code * 5e-6}]}

case linearity_straight {
  set result [measure::linearity $line]
  expr {[near [dict get $result inl] 0 1e-9] && [near [dict get $result dnl] 0 1e-9] && [near [dict get $result lsb] 5e-6 1e-12]}
}

case linearity_bow {
  set bowed {}
  for {set code 0} {$code < 256} {incr code} {
    lappend bowed [expr {($code + 0.5 * sin(acos(-1) * $code / 255)) * 5e-6}]
  }
  near [dict get [measure::linearity $bowed] inl] 0.5 0.001
}

# A bump of +0.2 LSB and a dip of -0.4 LSB, in both orders
foreach {first second} {0.2 -0.4 -0.4 0.2} {
  case linearity_worst_${first}_$second {
    set bent [lreplace $line 10 10 [expr {(10 + $first) * 5e-6}]]
    set bent [lreplace $bent 20 20 [expr {(20 + $second) * 5e-6}]]
    set result [measure::linearity $bent]
    expr {[near [dict get $result inl] -0.4 1e-6] && [near [dict get $result dnl] -0.4 1e-6]}
  }
}

case linearity_missing_code_step {
  set stepped [lreplace $line 128 128 [expr {127 * 5e-6}]]
  near [expr {abs([dict get [measure::linearity $stepped] dnl])}] 1.0 0.01
}

fails linearity_flat {measure::linearity {1e-6 1e-6 1e-6}} "flat transfer*"
fails linearity_short {measure::linearity {0 1e-6}} "*at least three*"

# TONE
proc sampled {function stop} {
  set times {}
  set values {}
  # Uneven steps, as a transient writes them
  for {set time 0.0; set i 0} {$time <= $stop} {incr i} {
    lappend times $time
    lappend values [apply [list t $function] $time]
    set time [expr {$time + (3 + ($i % 4)) * 1e-9}]
  }
  return [list $times $values]
}

case tone_amplitude {
  lassign [sampled {expr {1.275e-3 + 1.25e-6 * sin(2 * acos(-1) * 1e6 * $t + 0.3) + 4e-7 * sin(2 * acos(-1) * 3e6 * $t)}} 6e-6] times values
  near [measure::tone $times $values 1e6 4] 1.25e-6 0.01e-6
}

case tone_other_frequency {
  lassign [sampled {expr {2e-3 * cos(2 * acos(-1) * 2e6 * $t)}} 6e-6] times values
  near [measure::tone $times $values 1e6 4] 0 2e-6
}

# A lead of 50 degrees and a lag of 120 degrees, each against a supply at its own phase
foreach {shift expected} {50 50 -120 -120} {
  case phase_$expected {
    set radians [expr {$shift * acos(-1) / 180}]
    lassign [sampled {expr {1.8 + 0.05 * sin(2 * acos(-1) * 1e6 * $t + 0.4)}} 6e-6] times supply
    lassign [sampled [list expr "1.2e-6 * sin(2 * acos(-1) * 1e6 * \$t + 0.4 + $radians)"] 6e-6] times output
    set reference [measure::phasor $times $supply 1e6 4]
    set phasor [measure::phasor $times $output 1e6 4]
    expr {[near [measure::phase $phasor $reference] $expected 0.2] && [near [measure::tone $times $output 1e6 4] 1.2e-6 0.01e-6]}
  }
}

case phasor_parts {
  lassign [sampled {expr {3e-6 * sin(2 * acos(-1) * 1e6 * $t) - 1e-6 * cos(2 * acos(-1) * 1e6 * $t)}} 6e-6] times values
  lassign [measure::phasor $times $values 1e6 4] sine cosine
  expr {[near $sine 3e-6 0.02e-6] && [near $cosine -1e-6 0.02e-6]}
}

fails phase_zero_reference {measure::phase {1e-6 0} {0 0}} "*reference phasor is zero*"
fails phase_zero {measure::phase {0 0} {0.05 0}} "*no phase*"

fails tone_short {
  lassign [sampled {expr {sin($t)}} 2e-6] times values
  measure::tone $times $values 1e6 4
} "*shorter than*"

# AVERAGE AND PEAK
case average_ramp {
  near [measure::average {0 1 2 3 4} {0 1 2 3 4} 1 3] 2.0 1e-12
}

fails average_uncovered {measure::average {0 1 2} {1 1 1} 1 5} "*does not cover*"

foreach {first second} {0.9 1.1 1.1 0.9} {
  case peak_${first}_$second {
    near [measure::peak {0 1 2 3 4} [list 0 $first 0 $second 0] 0 4] 1.1 1e-12
  }
}

# SETTLING
# First-order step with a 50 ns time constant reaches 1 LSB of 255 LSB after tau ln 255.
foreach {name from to} {rising 0 1.275e-3 falling 1.275e-3 0} {
  case settling_$name {
    lassign [sampled [format {expr {$t < 1e-6 ? %s : %s + (%s - %s) * exp(-($t - 1e-6) / 50e-9)}} $from $to $from $to] 3.1e-6] times values
    near [measure::settling $times $values 1e-6 3e-6 $to 5e-6] [expr {50e-9 * log(255)}] 2e-9
  }
}

case settling_never {
  lassign [sampled {expr {$t < 1e-6 ? 0 : 1e-3 + 1e-5 * sin(2 * acos(-1) * 5e6 * $t)}} 3.1e-6] times values
  expr {[measure::settling $times $values 1e-6 3e-6 1e-3 5e-6] > 1.9e-6}
}

# PHASE MARGIN
# Two poles, 1 kHz and 1 MHz, DC gain 1000: the crossover and margin have a closed form.
proc two_pole {gain} {
  set frequencies {}
  set reals {}
  set imaginaries {}
  for {set k 0} {$k <= 140} {incr k} {
    set frequency [expr {100 * pow(10, $k / 20.0)}]
    set a [expr {$frequency / 1e3}]
    set b [expr {$frequency / 1e6}]
    # gain / ((1 + ja)(1 + jb))
    set denominator_real [expr {1 - $a * $b}]
    set denominator_imaginary [expr {$a + $b}]
    set norm [expr {$denominator_real ** 2 + $denominator_imaginary ** 2}]
    lappend frequencies $frequency
    lappend reals [expr {$gain * $denominator_real / $norm}]
    lappend imaginaries [expr {-$gain * $denominator_imaginary / $norm}]
  }
  return [list $frequencies $reals $imaginaries]
}

case phase_margin_two_pole {
  lassign [two_pole 1000] frequencies reals imaginaries
  set result [measure::phase_margin $frequencies $reals $imaginaries]
  # |T| = 1 near 786 kHz, where the phase is -(atan(786) + atan(0.786)) degrees
  set crossing 786151.0
  set expected [expr {180 - (atan($crossing / 1e3) + atan($crossing / 1e6)) * 180 / acos(-1)}]
  expr {[near [dict get $result margin] $expected 0.5] && [near [dict get $result crossing] $crossing 2e4]}
}

fails phase_margin_positive_feedback {
  lassign [two_pole -1000] frequencies reals imaginaries
  measure::phase_margin $frequencies $reals $imaginaries
} "*not negative*"

fails phase_margin_no_gain {
  lassign [two_pole 0.5] frequencies reals imaginaries
  measure::phase_margin $frequencies $reals $imaginaries
} "*at or below 1*"

# READING DATA
proc scratch {text} {
  set path [file join $::root build tests scratch.dat]
  file mkdir [file dirname $path]
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
  return $path
}

case read_table_columns {
  set data [measure::read_table [scratch " 0 1e-6 0 2\n 1 3e-6 1 4\n"] {time a b}]
  expr {[dict get $data a] eq {1e-6 3e-6} && [dict get $data b] eq {2 4}}
}

fails read_table_missing {measure::read_table /nonexistent/file.dat {x y}} "no data file*"
fails read_table_garbled {measure::read_table [scratch "0 1\n1 abc\n"] {x y}} "not a number*"
fails read_table_short_row {measure::read_table [scratch "0 1 0\n"] {x y z}} "row of 3 values*"
fails read_table_empty {measure::read_table [scratch ""] {x y}} "no rows*"
