source [file join [file dirname [file dirname [file normalize [info script]]]] benches model.tcl]

namespace eval record {
  variable sets 1000
  variable chunk 100
  variable seed 1
  variable output 0.9
  variable vddd 1.8
}

# MISMATCH SETS
proc record::normal {} {
  set first [expr {1.0 - rand()}]
  set second [expr {rand()}]
  return [expr {sqrt(-2.0 * log($first)) * cos(2 * acos(-1) * $second)}]
}

# One set of segment offsets, each the sum of its units' independent errors
proc record::offsets {unit_current sigma} {
  set offsets [dict create]
  for {set segment 0} {$segment < 15} {incr segment} {
    dict set offsets offset_u$segment [expr {$unit_current * $sigma * 4.0 * [normal]}]
  }
  for {set bit 0} {$bit < 4} {incr bit} {
    dict set offsets offset_b$bit [expr {$unit_current * $sigma * sqrt(1 << $bit) * [normal]}]
  }
  return $offsets
}

# LINEARITY
# Endpoint fit. Returns the largest DNL and INL by magnitude, signed, with the code of each.
proc record::linearity {currents} {
  set count [llength $currents]
  if {$count != 256} {error "linearity needs 256 codes, got $count"}
  set first [lindex $currents 0]
  set lsb [expr {([lindex $currents end] - $first) / 255.0}]
  if {$lsb <= 0} {error "transfer does not rise, LSB $lsb"}

  set result [dict create dnl 0.0 dnl_code 0 inl 0.0 inl_code 0]
  for {set code 1} {$code < 256} {incr code} {
    set current [lindex $currents $code]
    set dnl [expr {($current - [lindex $currents [expr {$code - 1}]]) / $lsb - 1.0}]
    set inl [expr {($current - $first) / $lsb - $code}]
    if {abs($dnl) > abs([dict get $result dnl])} {dict set result dnl $dnl; dict set result dnl_code $code}
    if {abs($inl) > abs([dict get $result inl])} {dict set result inl $inl; dict set result inl_code $code}
  }
  return $result
}

# Nearest-rank percentile of magnitudes
proc record::percentile {values fraction} {
  if {[llength $values] == 0} {error "no values"}
  set sorted [lsort -real [lmap value $values {expr {abs($value)}}]]
  set rank [expr {max(1, int(ceil($fraction * [llength $sorted])))}]
  return [lindex $sorted [expr {$rank - 1}]]
}

proc record::yield {values limit} {
  if {[llength $values] == 0} {error "no values"}
  set passed 0
  foreach value $values {if {abs($value) <= $limit} {incr passed}}
  return [expr {double($passed) / [llength $values]}]
}

# The code that holds the worst figure in the most sets
proc record::most_frequent {codes} {
  if {[llength $codes] == 0} {error "no codes"}
  set counts [dict create]
  foreach code $codes {dict incr counts $code}
  set best ""
  dict for {code count} $counts {
    if {$best eq "" || $count > [dict get $counts $best]} {set best $code}
  }
  return [list $best [dict get $counts $best]]
}

# MODEL RUNS
proc record::deck {osdi parameters sets first} {
  variable output
  variable vddd
  set lines [list "IDAC8 linearity record, Verilog-A model over fixed-seed mismatch sets" ""]
  lappend lines ".control" "pre_osdi $osdi" ".endc"
  lappend lines ".include \"$model::root/model/idac8.spice\"" ""
  lappend lines "VDDA VDDA 0 1.8" "VDDD VDDD 0 $vddd" "VOUTPUT OUTPUT 0 $output" "VTESTER TESTER 0 0.6"

  # Half a code of offset keeps floor away from the sweep's rounding
  lappend lines "VCODE CODE 0 0"
  for {set bit 0} {$bit < 8} {incr bit} {
    set weight [expr {1 << $bit}]
    lappend lines "BBIT$bit BIT$bit 0 V = $vddd * (floor((v(code) + 0.5) / $weight) - 2 * floor((v(code) + 0.5) / [expr {2 * $weight}]))"
  }

  set settings {}
  dict for {name value} $parameters {lappend settings $name=$value}
  set vectors {}
  set index $first
  foreach offsets $sets {
    set values {}
    dict for {name value} $offsets {lappend values $name=$value}
    lappend lines "" {*}[model::reference $index]
    lappend lines "XSET$index VDDA VDDD 0 IREF_$index IOUT$index TESTER BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 0 0 VDDD idac8 $settings $values"
    lappend lines "VSENSE$index IOUT$index OUTPUT 0"
    lappend vectors vsense$index#branch
    incr index
  }
  lappend lines "" ".control" "set num_threads=1" "dc VCODE 0 255 1" "wrdata record.dat $vectors" ".endc"
  return $lines
}

proc record::run {folder osdi parameters sets first} {
  file delete [file join $folder record.dat]
  model::run $folder record [deck $osdi $parameters $sets $first]
  set names code
  for {set index $first} {$index < $first + [llength $sets]} {incr index} {lappend names $index}
  set table [measure::read_table [file join $folder record.dat] $names]

  set codes [dict get $table code]
  if {[llength $codes] != 256} {error "the sweep gave [llength $codes] codes, expected 256"}
  for {set code 0} {$code < 256} {incr code} {
    if {abs([lindex $codes $code] - $code) > 0.01} {error "code source at [lindex $codes $code] where $code belongs"}
  }
  return [lmap name [lrange $names 1 end] {dict get $table $name}]
}

# DOCUMENT
proc record::section {text section} {
  set start [string first "\n## Linearity record\n" $text]
  if {$start < 0} {error "no Linearity record section"}
  set rest [string range $text [expr {$start + 1}] end]
  set end [string first "\n## " $rest 3]
  set tail [expr {$end < 0 ? "" : [string range $rest $end end]}]
  return "[string range $text 0 $start]$section$tail"
}

proc record::main {} {
  global env
  variable sets
  variable chunk
  variable seed
  variable output
  set root $model::root
  set folder [file join $root build record]
  file mkdir $folder

  # TT PARAMETERS
  set run [file join $folder model_tt]
  exec signoff sim [file join $root signoff idac8.toml] model --corner tt --out $run >@ stdout 2>@ stderr
  set channel [open [file join $run spec model tt command.log]]
  set text [read $channel]
  close $channel
  set names {unit_current_ua unit_sigma_pct reference_current_ua reference_voltage_v conductance_unary_ns conductance_b0_ns conductance_b1_ns conductance_b2_ns conductance_b3_ns}
  set tt [model::figures $text $names]
  set unit_current [expr {1e-6 * [dict get $tt unit_current_ua]}]
  set sigma [expr {0.01 * [dict get $tt unit_sigma_pct]}]
  set parameters [dict create \
    unit_current $unit_current \
    reference_current [expr {1e-6 * [dict get $tt reference_current_ua]}] \
    reference_voltage [dict get $tt reference_voltage_v] \
    characterised_output $model::characterised_output \
    conductance_unary [expr {1e-9 * [dict get $tt conductance_unary_ns]}]]
  foreach bit {0 1 2 3} {dict set parameters conductance_b$bit [expr {1e-9 * [dict get $tt conductance_b${bit}_ns]}]}

  # MISMATCH SETS
  expr {srand($seed)}
  set offsets {}
  for {set number 0} {$number < $sets} {incr number} {lappend offsets [offsets $unit_current $sigma]}

  set osdi [file join $root build model idac8.osdi]
  set results {}
  for {set first 0} {$first < $sets} {incr first $chunk} {
    foreach currents [run $folder $osdi $parameters [lrange $offsets $first [expr {$first + $chunk - 1}]] $first] {
      lappend results [linearity $currents]
    }
  }

  # FIGURES
  set csv [open [file join $folder linearity.csv] w]
  puts $csv "set,dnl_lsb,dnl_code,inl_lsb,inl_code"
  set index 0
  foreach result $results {
    puts $csv [join [list $index [dict get $result dnl] [dict get $result dnl_code] [dict get $result inl] [dict get $result inl_code]] ,]
    incr index
  }
  close $csv

  set rows {}
  foreach figure {dnl inl} label {DNL INL} {
    set values [lmap result $results {dict get $result $figure}]
    lassign [most_frequent [lmap result $results {dict get $result ${figure}_code}]] code count
    lappend rows [format "| %s | %.3f | %.3f | %.3f | %s (%d sets) | %.1f %% | %.1f %% |" $label \
      [percentile $values 0.5] [percentile $values 0.99] [percentile $values 1.0] $code $count \
      [expr {100 * [yield $values 0.5]}] [expr {100 * [yield $values 0.25]}]]
  }

  set commit [exec git -C $root rev-parse --short HEAD]
  if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {append commit " with uncommitted changes"}
  set section "## Linearity record\n\n"
  append section "The model ran $sets mismatch sets at tt with IOUT at $output V (`make record` at commit $commit, model). "
  append section [format "Each segment's offset is drawn from the unit spread of %.3f %% that the model testbench measured over 255 units at tt, and the seed is %d. " [dict get $tt unit_sigma_pct] $seed]
  append section "Each figure below is the largest magnitude over all codes in one set, endpoint fit.\n\n"
  append section "| Figure | Median (LSB) | 99th percentile (LSB) | Worst (LSB) | Most frequent worst code | Yield at 0.5 LSB | Yield at 0.25 LSB |\n"
  append section "|---|---|---|---|---|---|---|\n"
  append section "[join $rows \n]\n\n"
  append section {![Largest DNL and INL of each mismatch set](model_linearity.png)}
  append section "\n"

  set path [file join $root doc model.md]
  set channel [open $path]
  set text [read $channel]
  close $channel
  set channel [open $path w]
  puts -nonewline $channel [section $text $section]
  close $channel

  exec $env(RECORD_PYTHON) [file join $root model record_plot.py] [file join $folder linearity.csv] [file join $root doc model_linearity.png] >@ stdout 2>@ stderr
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  source [file join $model::root benches measure.tcl]
  record::main
}
