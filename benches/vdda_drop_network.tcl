# The drawn VDDA net read back from Magic's resistance extraction, and the drop across it.

namespace eval vdda {}

proc vdda::is_supply {node} {
  regexp {^VDDA(\.[nt][0-9]+)?$} $node
}

# NETWORK
# Keeps every resistor between two pieces of VDDA, and takes as a resistor top each
# res_high_po with one end on VDDA and the other off it. A dummy has both ends on VDDA.
proc vdda::read_network {path} {
  if {![file readable $path]} {error "no extracted network $path"}
  set channel [open $path]
  set lines [split [read $channel] "\n"]
  close $channel

  set resistors {}
  set tops {}
  foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 4} continue
    lassign $fields name first second value
    if {[string match {[Rr]*} $name] && [is_supply $first] && [is_supply $second]} {
      if {![is_number $value] || $value < 0} {error "resistor $name has no value: $line"}
      lappend resistors [list $first $second $value]
    } elseif {[string match {[Xx]*} $name] && [lsearch -glob $fields *res_high_po*] >= 0} {
      if {[is_supply $first] && ![is_supply $second]} {lappend tops $first}
      if {[is_supply $second] && ![is_supply $first]} {lappend tops $second}
    }
  }
  if {[llength $resistors] == 0} {error "no VDDA resistors in $path"}
  set port 0
  foreach resistor $resistors {
    if {"VDDA" in [lrange $resistor 0 1]} {set port 1}
  }
  if {!$port} {error "the VDDA port is not in the network of $path"}
  return [dict create resistors $resistors tops $tops]
}

proc vdda::is_number {value} {
  expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# UNITS OF THE EXTRACTED CIRCUIT
# Counts the res_high_po with exactly one end on VDDA in a flat netlist, so a network read
# from some other layout is refused.
proc vdda::count_units {path} {
  if {![file readable $path]} {error "no extracted netlist $path"}
  set channel [open $path]
  set count 0
  while {[gets $channel line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 4 || ![string match {[Xx]*} [lindex $fields 0]]} continue
    if {[lsearch -glob $fields *res_high_po*] < 0} continue
    lassign $fields name first second
    if {([string toupper $first] eq "VDDA") != ([string toupper $second] eq "VDDA")} {incr count}
  }
  close $channel
  return $count
}

proc vdda::node {name} {
  string map {. _} $name
}

# DECK
# The pad feeds the array's port through the feed, and the reference cell taps the pad itself.
proc vdda::deck {network vdd feed unit_current} {
  set text "IDAC8 VDDA drop across the drawn array\n\n"
  append text "VPAD PAD 0 $vdd\nRFEED PAD VDDA $feed\n\n"
  set index 0
  foreach resistor [dict get $network resistors] {
    lassign $resistor first second value
    append text "R[incr index] [node $first] [node $second] $value\n"
  }
  append text "\n"
  set index 0
  foreach top [dict get $network tops] {
    append text "I[incr index] [node $top] 0 $unit_current\n"
  }
  append text "\n.control\nset num_threads=1\nop\nprint v(PAD)\n"
  foreach top [dict get $network tops] {
    append text "print v([node $top])\n"
  }
  append text ".endc\n\n.end\n"
  return $text
}

# WORST DROP
# Reads print's lines and returns the worst fall from the pad to any resistor top, and the
# spread between the tops, both in volts.
proc vdda::drop {output tops} {
  set voltages [dict create]
  foreach line [split $output "\n"] {
    if {[regexp {^\s*v\(([^)]+)\)\s*=\s*(\S+)\s*$} $line -> name value]} {
      if {![is_number $value]} {error "not a number: $line"}
      dict set voltages [string tolower $name] $value
    }
  }
  if {![dict exists $voltages pad]} {error "no pad voltage in the output"}
  set pad [dict get $voltages pad]
  set lowest ""
  set highest ""
  foreach top $tops {
    set key [string tolower [node $top]]
    if {![dict exists $voltages $key]} {error "no voltage for resistor top $top"}
    set value [dict get $voltages $key]
    if {$lowest eq "" || $value < $lowest} {set lowest $value}
    if {$highest eq "" || $value > $highest} {set highest $value}
  }
  if {$lowest eq ""} {error "no resistor tops"}
  return [dict create drop [expr {$pad - $lowest}] spread [expr {$highest - $lowest}]]
}
