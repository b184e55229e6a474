source [file join $root model record.tcl]

# NGSPICE FIGURES
set model_log "Circuit: idac8 model blocks\narray_current = 1.27625e-03\nreference_voltage = 9.455e-01\nNote: Simulation executed from .control section\n"

case model_figures_known {
  set figures [model::figures $model_log {array_current reference_voltage}]
  expr {[near [dict get $figures array_current] 1.27625e-3 1e-12] && [near [dict get $figures reference_voltage] 0.9455 1e-12]}
}

fails model_figures_missing {model::figures $model_log {array_current segment_u_0p3}} "no value for segment_u_0p3"
fails model_figures_garbled {model::figures "array_current = 1.2.7e-03\n" {array_current}} "*not a number*"
fails model_figures_empty {model::figures "array_current = \n" {array_current}} "*not a number*"
fails model_figures_nan {model::figures "array_current = nan\n" {array_current}} "*not a number*"
fails model_figures_twice {model::figures "array_current = 1e-3\narray_current = 2e-3\n" {array_current}} "*printed twice*"

case model_log_clean {
  model::check_log $model_log
  expr 1
}
fails model_log_error {model::check_log "$model_log\nError: no such vector vout_full#branch\n"} "ngspice: Error*"
fails model_log_transient_op {model::check_log "Transient op finished successfully\n"} "ngspice:*"
fails model_log_timestep {model::check_log "doAnalyses: TRAN:  Timestep too small\n"} "ngspice:*"

# SPREAD AND CONDUCTANCE
case model_spread_known {
  set spread [model::spread {4.9e-6 5.0e-6 5.1e-6}]
  expr {[near [dict get $spread mean] 5e-6 1e-15] && [near [dict get $spread sigma] 0.02 1e-9]}
}
fails model_spread_one {model::spread {5e-6}} "*at least two*"

case model_conductance_known {
  near [model::conductance 0.3 80.1e-6 0.9 80.0e-6] 1.6667e-7 1e-11
}
fails model_conductance_rising {model::conductance 0.3 80.0e-6 0.9 80.1e-6} "negative output conductance*"
fails model_conductance_order {model::conductance 0.9 80.0e-6 0.3 80.1e-6} "*out of order*"

# Model above and below the transistors by the same amount
foreach {behaviour transistors} {1287.75 1275.0 1262.25 1275.0} {
  case model_error_$behaviour {
    near [model::error_pct $behaviour $transistors] 1.0 1e-9
  }
}
fails model_error_zero {model::error_pct 1.0 0.0} "*not positive*"

# GATE LINES
case model_gates_midscale {
  set gates [model::gates 128 RAIL]
  expr {[llength $gates] == 53
    && [lrange $gates 0 7] eq [lrepeat 8 0] && [lrange $gates 8 14] eq [lrepeat 7 RAIL]
    && [lrange $gates 15 22] eq [lrepeat 8 RAIL] && [lrange $gates 23 29] eq [lrepeat 7 0]
    && [lrange $gates 30 44] eq [lrepeat 15 RAIL]
    && [lrange $gates 45 48] eq [lrepeat 4 RAIL] && [lrange $gates 49 52] eq [lrepeat 4 0]}
}

case model_gates_binary {
  set gates [model::gates 5 RAIL]
  expr {[lrange $gates 0 14] eq [lrepeat 15 RAIL] && [lrange $gates 45 48] eq {0 RAIL 0 RAIL} && [lrange $gates 49 52] eq {RAIL 0 RAIL 0}}
}

case model_gates_full_scale {
  set gates [model::gates 255 RAIL]
  expr {[lrange $gates 0 14] eq [lrepeat 15 0] && [lrange $gates 15 44] eq [lrepeat 30 RAIL] && [lrange $gates 45 48] eq [lrepeat 4 0]}
}

# RECORD LINEARITY
set model_line {}
for {set code 0} {$code < 256} {incr code} {lappend model_line [expr {$code * 5e-6}]}

case record_linearity_straight {
  set result [record::linearity $model_line]
  expr {[near [dict get $result dnl] 0 1e-9] && [near [dict get $result inl] 0 1e-9]}
}

# A bump of +0.2 LSB and a dip of -0.4 LSB that recovers over two codes, in both orders
proc bent_line {line code shift} {
  set line [lreplace $line $code $code [expr {($code + $shift) * 5e-6}]]
  if {$shift < 0} {set line [lreplace $line $code+1 $code+1 [expr {($code + 1 - 0.1) * 5e-6}]]}
  return $line
}

foreach {first second worst} {0.2 -0.4 200 -0.4 0.2 40} {
  case record_linearity_worst_${first}_$second {
    set result [record::linearity [bent_line [bent_line $model_line 40 $first] 200 $second]]
    expr {[near [dict get $result dnl] -0.4 1e-6] && [dict get $result dnl_code] == $worst
      && [near [dict get $result inl] -0.4 1e-6] && [dict get $result inl_code] == $worst}
  }
}

fails record_linearity_short {record::linearity [lrange $model_line 0 254]} "*256 codes*"
fails record_linearity_flat {record::linearity [lrepeat 256 1e-6]} "*does not rise*"

case record_percentile {
  set values {0.1 -0.3 0.2 0.05}
  expr {[near [record::percentile $values 0.5] 0.1 1e-12] && [near [record::percentile $values 1.0] 0.3 1e-12]}
}

case record_yield {
  set values {0.1 -0.3 0.2 0.6}
  expr {[near [record::yield $values 0.25] 0.5 1e-12] && [near [record::yield $values 0.5] 0.75 1e-12]}
}

foreach codes {{128 64 128 192} {64 192 128 128}} {
  case "record_most_frequent $codes" {
    expr {[record::most_frequent $codes] eq {128 2}}
  }
}

# Segment offsets scale with the root of the units, so B3 spreads by sqrt(8) of B0
case record_offsets_scale {
  expr {srand(7)}
  set unary {}
  set binary {}
  for {set i 0} {$i < 4000} {incr i} {
    set offsets [record::offsets 5e-6 0.01]
    lappend unary [dict get $offsets offset_u3]
    lappend binary [dict get $offsets offset_b3]
  }
  set unary_sigma [dict get [model::spread [lmap value $unary {expr {$value + 1.0}}]] sigma]
  set binary_sigma [dict get [model::spread [lmap value $binary {expr {$value + 1.0}}]] sigma]
  expr {[near $unary_sigma 2e-7 0.1e-7] && [near $binary_sigma [expr {sqrt(8) * 5e-8}] 0.1e-7]}
}

case record_section {
  set text "# Model\n\nDesign.\n\n## Linearity record\n\nOld table.\n\n## Limits\n\nKept.\n"
  set replaced [record::section $text "## Linearity record\n\nNew table.\n"]
  expr {$replaced eq "# Model\n\nDesign.\n\n## Linearity record\n\nNew table.\n\n## Limits\n\nKept.\n"}
}
fails record_section_missing {record::section "# Model\n" "## Linearity record\n"} "no Linearity record section"
