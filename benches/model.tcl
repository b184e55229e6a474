source [file join [file dirname [file normalize [info script]]] gates.tcl]

namespace eval model {
  variable root [file dirname [file dirname [file normalize [info script]]]]
  variable binary_count 4
  variable characterised_output 0.6
  variable outputs {0.3 0.9}
  variable reference_current 5e-6
  variable reference_shunt 1e9
}

# READING NGSPICE
# A log line that voids the run, as ngspice words it
proc model::check_log {text} {
  foreach line [split $text "\n"] {
    if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|transient op|no convergence|unable to open|undefined parameter} $line]} {
      error "ngspice: [string trim $line]"
    }
  }
}

# Values printed as "name = number", exactly once each. Any name missing, repeated or not a
# number fails, because ngspice goes on after a failed step and prints what it has.
proc model::figures {text names} {
  set found [dict create]
  foreach line [split $text "\n"] {
    if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} continue
    if {[lsearch -exact $names $name] < 0} continue
    if {[dict exists $found $name]} {error "$name printed twice"}
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
      error "$name is not a number: '$value'"
    }
    dict set found $name $value
  }
  foreach name $names {
    if {![dict exists $found $name]} {error "no value for $name"}
  }
  return $found
}

# FIGURES
# Mean and relative sample deviation of a set of currents
proc model::spread {currents} {
  set count [llength $currents]
  if {$count < 2} {error "spread needs at least two currents, got $count"}
  set sum 0.0
  foreach current $currents {set sum [expr {$sum + $current}]}
  set mean [expr {$sum / $count}]
  if {$mean <= 0} {error "mean current $mean is not positive"}
  set squares 0.0
  foreach current $currents {set squares [expr {$squares + ($current - $mean) ** 2}]}
  return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1)) / $mean}]]
}

# Output conductance from the currents at two output voltages; a current source gives less
# current as its output rises.
proc model::conductance {low_voltage low_current high_voltage high_current} {
  if {$high_voltage <= $low_voltage} {error "output voltages out of order: $low_voltage, $high_voltage"}
  set conductance [expr {($low_current - $high_current) / ($high_voltage - $low_voltage)}]
  if {$conductance < 0} {error "negative output conductance $conductance S"}
  return $conductance
}

proc model::error_pct {model transistors} {
  if {$transistors <= 0} {error "transistor current $transistors is not positive"}
  return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# DECKS
# Array gate lines for a code, each at VSS (on) or at the gate rail (off), where the drivers hold
# them in DC
proc model::gates {code rail} {
  return [lmap on [gates::on $code] {expr {$on ? 0 : $rail}}]
}

proc model::reference {suffix} {
  variable reference_current
  variable reference_shunt
  return [list \
    "IREF_$suffix 0 IREF_$suffix $reference_current" \
    "RREF_$suffix IREF_$suffix 0 $reference_shunt" \
    "CREF_$suffix IREF_$suffix 0 1p"]
}

proc model::run {folder name lines} {
  set deck [file join $folder $name.sp]
  set channel [open $deck w]
  puts $channel [join $lines "\n"]
  puts $channel ".end"
  close $channel
  set log [file join $folder $name.log]
  set here [pwd]
  cd $folder
  set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
  cd $here
  if {$failed} {error "ngspice failed on $name.sp: $message"}
  set channel [open $log]
  set text [read $channel]
  close $channel
  check_log $text
  return $text
}

proc model::header {} {
  global env
  return [list ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
}

# BLOCKS
# The bias with the whole array at full scale, and the bias with one segment of each size on
# its own output
proc model::blocks {folder} {
  variable root
  variable characterised_output
  variable outputs
  variable binary_count
  variable reference_current
  variable reference_shunt
  set lines [list "IDAC8 model blocks, bias with the array and bias with single segments"]
  lappend lines {*}[header] ".options reltol=1e-5" ""
  lappend lines "VDDA VDDA 0 {vdd}" "RTEST_TESTER TESTER_PIN TESTER 1k" "VTESTER TESTER 0 0.6" ""

  lappend lines "* BIAS AND ARRAY" {*}[reference ARRAY]
  lappend lines "XBIAS_ARRAY VDDA 0 IREF_ARRAY VBP_ARRAY VBC_ARRAY VBN_ARRAY VCN_ARRAY VGATE_ARRAY idac8_bias"
  lappend lines "XARRAY VDDA 0 VBP_ARRAY VBC_ARRAY IOUT_ARRAY DUMP_ARRAY TESTER_PIN [gates 255 VGATE_ARRAY] idac8_array"
  lappend lines "VOUT_ARRAY IOUT_ARRAY 0 $characterised_output" "VDUMP_ARRAY DUMP_ARRAY 0 $characterised_output" ""

  lappend lines "* BIAS AND SEGMENTS" {*}[reference SEGMENT]
  lappend lines "XBIAS_SEGMENT VDDA 0 IREF_SEGMENT VBP_SEGMENT VBC_SEGMENT VBN_SEGMENT VCN_SEGMENT VGATE_SEGMENT idac8_bias"
  lappend lines "VOUTPUT OUTPUT 0 $characterised_output"
  for {set unit 0} {$unit < 16} {incr unit} {
    lappend lines "XU_$unit VDDA VBP_SEGMENT VBC_SEGMENT SEGMENT_U idac8_unit"
  }
  # Every dump switch is off, so DUMP can sit on the output node itself
  lappend lines "XSWU SEGMENT_U OUT_U OUTPUT TESTER_PIN 0 VGATE_SEGMENT VGATE_SEGMENT idac8_switch"
  lappend lines "VSENSE_U OUT_U OUTPUT 0"
  for {set bit 0} {$bit < $binary_count} {incr bit} {
    for {set unit 0} {$unit < (1 << $bit)} {incr unit} {
      lappend lines "XB${bit}_$unit VDDA VBP_SEGMENT VBC_SEGMENT SEGMENT_B$bit idac8_unit"
    }
    lappend lines "XSWB$bit SEGMENT_B$bit OUT_B$bit OUTPUT 0 VGATE_SEGMENT idac8_switch_binary"
    lappend lines "VSENSE_B$bit OUT_B$bit OUTPUT 0"
  }

  set segments {U B0 B1 B2 B3}
  lappend lines "" ".control" "op"
  lappend lines "let array_current = vout_array#branch" "print array_current"
  lappend lines "let reference_voltage = v(iref_array)" "print reference_voltage"
  set names {array_current reference_voltage}
  foreach output $outputs {
    set label [string map {. p} $output]
    lappend lines "alter voutput dc=$output" "op"
    foreach segment $segments {
      set name segment_[string tolower $segment]_$label
      lappend lines "let $name = vsense_$segment#branch" "print $name"
      lappend names $name
    }
  }
  lappend lines ".endc"

  set figures [figures [run $folder model_blocks $lines] $names]

  # The pin takes the source's current less what the bench's own shunt draws
  set reference_voltage [dict get $figures reference_voltage]
  set result [dict create \
    unit_current [expr {[dict get $figures array_current] / 255.0}] \
    reference_current [expr {$reference_current - $reference_voltage / $reference_shunt}] \
    reference_voltage $reference_voltage]
  lassign $outputs low high
  foreach segment $segments {
    set key [string tolower $segment]
    dict set result conductance_$key [conductance \
      $low [dict get $figures segment_${key}_[string map {. p} $low]] \
      $high [dict get $figures segment_${key}_[string map {. p} $high]]]
  }
  return $result
}

# UNIT SPREAD
# The bias with 255 units, each on its own output and each with its own mismatch draw
proc model::units {folder} {
  variable characterised_output
  set lines [list "IDAC8 model unit spread, bias with 255 mismatched units"]

  # The sign-off run of this testbench draws no sample, so its header loads the kit with mismatch
  # off. The last .param wins, which turns it on here under the header's fixed seed.
  lappend lines [lindex [header] 0] ".param MC_MM_SWITCH=1" [lindex [header] 1] ".options reltol=1e-5" ""
  lappend lines "VDDA VDDA 0 {vdd}" {*}[reference UNITS]
  lappend lines "XBIAS VDDA 0 IREF_UNITS VBP VBC VBN VCN VGATE idac8_bias"
  lappend lines "VOUTPUT OUTPUT 0 $characterised_output"
  set names {}
  for {set unit 0} {$unit < 255} {incr unit} {
    lappend lines "XU$unit VDDA VBP VBC OUT$unit idac8_unit" "VSENSE$unit OUT$unit OUTPUT 0"
    lappend names unit$unit
  }
  lappend lines "" ".control" "op"
  foreach name $names {
    lappend lines "let $name = vsense[string range $name 4 end]#branch" "print $name"
  }
  lappend lines ".endc"

  set figures [figures [run $folder model_units $lines] $names]
  return [spread [dict values $figures]]
}

# TRANSISTORS
# The analog core at code 255 and code 128, switch gates held where the drivers hold them
proc model::transistors {folder} {
  variable root
  variable outputs
  set lines [list "IDAC8 model comparison, analog core at codes 255 and 128"]
  lappend lines {*}[header] ".include \"$root/netlist/idac8.spice\"" ".options reltol=1e-5" ""
  lappend lines "VDDA VDDA 0 {vdd}" "VTESTER TESTER 0 0.6"
  foreach {suffix code} {FULL 255 MID 128} {
    lappend lines "" {*}[reference $suffix]
    lappend lines "XCORE_$suffix VDDA 0 IREF_$suffix IOUT_$suffix ITEST_$suffix DUMP_$suffix DUMP_$suffix VGATE_$suffix [gates $code VGATE_$suffix] idac8_analog"
    lappend lines "VOUT_$suffix IOUT_$suffix 0 [lindex $outputs 0]" "RTEST_$suffix ITEST_$suffix TESTER 1k"
  }
  return [compare $folder model_transistors $lines]
}

# MODEL
proc model::behaviour {folder parameters} {
  global env
  variable root
  variable outputs
  set lines [list "IDAC8 model comparison, Verilog-A model at codes 255 and 128"]
  lappend lines ".include \"$root/model/idac8.spice\"" ""
  lappend lines "VDDA VDDA 0 $env(SIGNOFF_VDD)" "VDDD VDDD 0 $env(SIGNOFF_VDDD)" "VTESTER TESTER 0 0.6"
  set settings {}
  dict for {name value} $parameters {lappend settings $name=$value}
  foreach {suffix code} {FULL 255 MID 128} {
    set bits {}
    for {set bit 0} {$bit < 8} {incr bit} {lappend bits [expr {($code >> $bit) & 1 ? "VDDD" : "0"}]}
    lappend lines "" {*}[reference $suffix]
    lappend lines "XMODEL_$suffix VDDA VDDD 0 IREF_$suffix IOUT_$suffix ITEST_$suffix $bits 0 0 VDDD idac8 $settings"
    lappend lines "VOUT_$suffix IOUT_$suffix 0 [lindex $outputs 0]" "RTEST_$suffix ITEST_$suffix TESTER 1k"
  }
  return [compare $folder model_behaviour $lines]
}

# Both codes at each output voltage; returns currents keyed by code and voltage
proc model::compare {folder name lines} {
  variable outputs
  lappend lines "" ".control"
  set names {}
  foreach output $outputs {
    set label [string map {. p} $output]
    lappend lines "alter vout_full dc=$output" "alter vout_mid dc=$output" "op"
    foreach {suffix code} {full 255 mid 128} {
      lappend lines "let current_${code}_$label = vout_$suffix#branch" "print current_${code}_$label"
      lappend names current_${code}_$label
    }
  }
  lappend lines ".endc"
  return [figures [run $folder $name $lines] $names]
}

# MAIN
proc model::main {} {
  global env
  variable outputs
  variable characterised_output
  set folder $env(SIGNOFF_DIR)

  set blocks [blocks $folder]
  set units [units $folder]
  set parameters [dict create \
    unit_current [dict get $blocks unit_current] \
    reference_current [dict get $blocks reference_current] \
    reference_voltage [dict get $blocks reference_voltage] \
    characterised_output $characterised_output \
    conductance_unary [dict get $blocks conductance_u]]
  foreach bit {0 1 2 3} {dict set parameters conductance_b$bit [dict get $blocks conductance_b$bit]}

  set transistors [transistors $folder]
  set behaviour [behaviour $folder $parameters]

  puts [format "unit_current_ua = %.6g" [expr {1e6 * [dict get $parameters unit_current]}]]
  puts [format "unit_sigma_pct = %.4g" [expr {100 * [dict get $units sigma]}]]
  puts [format "unit_mean_ua = %.6g" [expr {1e6 * [dict get $units mean]}]]
  puts [format "reference_current_ua = %.6g" [expr {1e6 * [dict get $parameters reference_current]}]]
  puts [format "reference_voltage_v = %.6g" [dict get $parameters reference_voltage]]
  foreach segment {unary b0 b1 b2 b3} {
    puts [format "conductance_${segment}_ns = %.4g" [expr {1e9 * [dict get $parameters conductance_$segment]}]]
  }

  set worst [dict create 255 0.0 128 0.0]
  foreach output $outputs {
    set label [string map {. p} $output]
    foreach code {255 128} {
      set name current_${code}_$label
      set difference [error_pct [dict get $behaviour $name] [dict get $transistors $name]]
      puts [format "model_${code}_${label}_ua = %.7g" [expr {1e6 * [dict get $behaviour $name]}]]
      puts [format "transistors_${code}_${label}_ua = %.7g" [expr {1e6 * [dict get $transistors $name]}]]
      if {$difference > [dict get $worst $code]} {dict set worst $code $difference}
    }
  }
  puts [format "full_scale_error_pct = %.4g" [dict get $worst 255]]
  puts [format "midscale_error_pct = %.4g" [dict get $worst 128]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  model::main
}
