# Figures from simulated waveforms, shared by the testbenches' post scripts.

namespace eval measure {}

# READ WRDATA
# ngspice's wrdata writes a scale column before every vector. Returns a dict of columns
# named by the caller: the first scale, then each vector.
proc measure::read_table {path names} {
  if {![file readable $path]} {error "no data file $path"}
  set channel [open $path]
  set rows [split [string trim [read $channel]] "\n"]
  close $channel

  set width [expr {2 * ([llength $names] - 1)}]
  set columns [dict create]
  foreach name $names {dict set columns $name {}}

  foreach row $rows {
    set row [string trim $row]
    if {$row eq "" || [string index $row 0] eq "#"} continue
    set values [regexp -all -inline {\S+} $row]
    if {[llength $values] != $width} {error "row of [llength $values] values, expected $width: $row"}
    foreach value $values {
      if {![string is double -strict $value]} {error "not a number: $value"}
    }
    dict lappend columns [lindex $names 0] [lindex $values 0]
    for {set i 1} {$i < [llength $names]} {incr i} {
      dict lappend columns [lindex $names $i] [lindex $values [expr {2 * $i - 1}]]
    }
  }
  if {[llength [dict get $columns [lindex $names 0]]] == 0} {error "no rows in $path"}
  return $columns
}

# Output current of every code of a linearity sweep, in code order. The sweep visits the
# codes out of order, one segment turned at a time.
proc measure::code_currents {path} {
  set data [read_table $path {step current code}]
  set by_code [dict create]
  foreach current [dict get $data current] level [dict get $data code] {
    set code [expr {round($level)}]
    if {abs($level - $code) > 0.01} {error "code source at $level in $path, between codes"}
    if {[dict exists $by_code $code]} {error "code $code read twice in $path"}
    dict set by_code $code $current
  }
  set currents {}
  for {set code 0} {$code < 256} {incr code} {
    if {![dict exists $by_code $code]} {error "code $code not read in $path"}
    lappend currents [dict get $by_code $code]
  }
  return $currents
}

# LINEARITY
# Endpoint fit through the first and last codes. Returns inl and dnl in LSB, largest magnitude.
proc measure::linearity {currents} {
  set count [llength $currents]
  if {$count < 3} {error "linearity needs at least three codes, got $count"}
  set first [lindex $currents 0]
  set last [lindex $currents end]
  set lsb [expr {($last - $first) / ($count - 1.0)}]
  if {$lsb == 0} {error "flat transfer, no LSB"}

  set inl 0.0
  set dnl 0.0
  set previous $first
  for {set code 0} {$code < $count} {incr code} {
    set current [lindex $currents $code]
    set error [expr {($current - $first) / $lsb - $code}]
    if {abs($error) > abs($inl)} {set inl $error}
    if {$code > 0} {
      set step [expr {($current - $previous) / $lsb - 1.0}]
      if {abs($step) > abs($dnl)} {set dnl $step}
    }
    set previous $current
  }
  return [dict create inl $inl dnl $dnl lsb $lsb]
}

# TONE
# Phasor of one frequency over the last whole periods of a waveform, by a trapezoidal
# Fourier integral over non-uniform time steps. Returns the amplitudes of its sine and
# cosine parts, so a sine source's own phasor is {amplitude 0}.
proc measure::phasor {times values frequency periods} {
  set end [lindex $times end]
  set start [expr {$end - $periods / double($frequency)}]
  if {$start < [lindex $times 0]} {error "waveform shorter than $periods periods"}

  set omega [expr {2 * acos(-1) * $frequency}]
  set cosine 0.0
  set sine 0.0
  set previous_time ""
  foreach time $times value $values {
    if {$time < $start} {
      set previous_time $time
      set previous_value $value
      continue
    }
    if {$previous_time ne "" && $previous_time >= $start - 1e-18} {
      set step [expr {$time - $previous_time}]
      set cosine [expr {$cosine + 0.5 * $step * ($value * cos($omega * $time) + $previous_value * cos($omega * $previous_time))}]
      set sine [expr {$sine + 0.5 * $step * ($value * sin($omega * $time) + $previous_value * sin($omega * $previous_time))}]
    } elseif {$previous_time ne ""} {
      # Interpolate the sample at the window's start
      set fraction [expr {($start - $previous_time) / ($time - $previous_time)}]
      set start_value [expr {$previous_value + $fraction * ($value - $previous_value)}]
      set step [expr {$time - $start}]
      set cosine [expr {$cosine + 0.5 * $step * ($value * cos($omega * $time) + $start_value * cos($omega * $start))}]
      set sine [expr {$sine + 0.5 * $step * ($value * sin($omega * $time) + $start_value * sin($omega * $start))}]
    }
    set previous_time $time
    set previous_value $value
  }
  set span [expr {$end - $start}]
  return [list [expr {2.0 / $span * $sine}] [expr {2.0 / $span * $cosine}]]
}

proc measure::tone {times values frequency periods} {
  lassign [measure::phasor $times $values $frequency $periods] sine cosine
  return [expr {hypot($sine, $cosine)}]
}

# Phase of a phasor against a reference phasor, in degrees from -180 to 180, positive leading
proc measure::phase {phasor reference} {
  lassign $phasor sine cosine
  lassign $reference reference_sine reference_cosine
  if {hypot($reference_sine, $reference_cosine) == 0} {error "reference phasor is zero"}
  if {hypot($sine, $cosine) == 0} {error "phasor is zero, so it has no phase"}
  set angle [expr {atan2($cosine, $sine) - atan2($reference_cosine, $reference_sine)}]
  set pi [expr {acos(-1)}]
  while {$angle > $pi} {set angle [expr {$angle - 2 * $pi}]}
  while {$angle <= -$pi} {set angle [expr {$angle + 2 * $pi}]}
  return [expr {$angle * 180 / $pi}]
}

# WINDOW AVERAGE
proc measure::average {times values from to} {
  if {$to <= $from} {error "empty window $from to $to"}
  set sum 0.0
  set covered 0.0
  set previous_time ""
  foreach time $times value $values {
    if {$previous_time ne "" && $time > $from && $previous_time < $to} {
      set left [expr {max($previous_time, $from)}]
      set right [expr {min($time, $to)}]
      set sum [expr {$sum + ($right - $left) * 0.5 * ($value + $previous_value)}]
      set covered [expr {$covered + $right - $left}]
    }
    set previous_time $time
    set previous_value $value
  }
  if {$covered < 0.99 * ($to - $from)} {error "waveform does not cover $from to $to"}
  return [expr {$sum / $covered}]
}

# SETTLING
# Time from the step at t0 until the waveform enters final +- tolerance for the last time
# before t_end. A waveform still outside at t_end gives t_end less t0.
proc measure::settling {times values t0 t_end final tolerance} {
  if {[lindex $times end] < $t_end} {error "waveform ends before $t_end"}
  set settled $t0
  set outside 0
  foreach time $times value $values {
    if {$time < $t0} continue
    if {$time > $t_end} break
    if {abs($value - $final) > $tolerance} {
      set settled $time
      set outside 1
    } elseif {$outside} {
      # Interpolate the entry into the band
      set edge [expr {$previous_value > $final ? $final + $tolerance : $final - $tolerance}]
      set settled [expr {$previous_time + ($time - $previous_time) * ($previous_value - $edge) / ($previous_value - $value)}]
      set outside 0
    }
    set previous_time $time
    set previous_value $value
  }
  return [expr {$settled - $t0}]
}

# EXTREMES
proc measure::peak {times values from to} {
  set peak ""
  foreach time $times value $values {
    if {$time < $from || $time > $to} continue
    if {$peak eq "" || $value > $peak} {set peak $value}
  }
  if {$peak eq ""} {error "no samples between $from and $to"}
  return $peak
}

# PRINT
proc measure::print {name value} {
  puts [format "%s = %.6g" $name $value]
}

# PHASE MARGIN
# From a return ratio (positive at low frequency for negative feedback): 180 degrees plus its
# unwrapped phase where its magnitude first falls through 1, interpolated in log frequency.
proc measure::phase_margin {frequencies reals imaginaries} {
  set pi [expr {acos(-1)}]
  set first_real [lindex $reals 0]
  if {hypot($first_real, [lindex $imaginaries 0]) <= 1} {error "loop gain at or below 1 at the lowest frequency"}
  if {$first_real <= 0} {error "loop gain not positive at the lowest frequency, so the feedback is not negative"}

  set phase_offset 0.0
  set previous ""
  foreach frequency $frequencies real $reals imaginary $imaginaries {
    set magnitude [expr {hypot($real, $imaginary)}]
    set phase [expr {atan2($imaginary, $real) * 180 / $pi + $phase_offset}]
    if {$previous ne ""} {
      lassign $previous previous_frequency previous_magnitude previous_phase
      # Unwrap
      while {$phase - $previous_phase > 180} {
        set phase [expr {$phase - 360}]
        set phase_offset [expr {$phase_offset - 360}]
      }
      while {$phase - $previous_phase < -180} {
        set phase [expr {$phase + 360}]
        set phase_offset [expr {$phase_offset + 360}]
      }
      if {$magnitude <= 1 && $previous_magnitude > 1} {
        set fraction [expr {log($previous_magnitude) / (log($previous_magnitude) - log($magnitude))}]
        set crossing_phase [expr {$previous_phase + $fraction * ($phase - $previous_phase)}]
        set crossing [expr {exp(log($previous_frequency) + $fraction * (log($frequency) - log($previous_frequency)))}]
        return [dict create margin [expr {180 + $crossing_phase}] crossing $crossing]
      }
    }
    set previous [list $frequency $magnitude $phase]
  }
  error "loop gain never falls to 1"
}
