# Test-segment counter readings from a logic-only transient.

namespace eval counter {}

# Value at a time, interpolated between samples
proc counter::at {times values time} {
  set previous_time ""
  foreach t $times v $values {
    if {$t >= $time} {
      if {$previous_time eq "" || $t == $previous_time} {return $v}
      return [expr {$previous_v + ($v - $previous_v) * ($time - $previous_time) / ($t - $previous_time)}]
    }
    set previous_time $t
    set previous_v $v
  }
  error "no sample at [expr {$time * 1e9}] ns"
}

# Rising crossings of half the supply
proc counter::rising {times values supply} {
  set edges {}
  set half [expr {$supply / 2.0}]
  set previous ""
  foreach t $times v $values {
    if {$previous ne "" && $previous < $half && $v >= $half} {lappend edges $t}
    set previous $v
  }
  return $edges
}

proc counter::level {value supply} {
  if {$value > 0.8 * $supply} {return 1}
  if {$value < 0.2 * $supply} {return 0}
  error "undecided level [format %.3f $value] V"
}

# One reading ahead of the first strobe and one after each, each taken the guard time before
# the next strobe (or the end of the run). Returns a list of {count select} pairs, where
# select is the one selected segment, 0 for none, or -1 for more than one.
proc counter::readings {times strobe bits selects supply guard} {
  set edges [rising $times $strobe $supply]
  if {[llength $edges] == 0} {error "no strobe edge"}
  set instants [list [expr {[lindex $edges 0] - $guard}]]
  foreach edge [lrange $edges 1 end] {lappend instants [expr {$edge - $guard}]}
  lappend instants [lindex $times end]

  set readings {}
  foreach instant $instants {
    set count 0
    set weight 1
    foreach bit $bits {
      incr count [expr {$weight * [level [at $times $bit $instant] $supply]}]
      set weight [expr {2 * $weight}]
    }
    set selected {}
    set index 0
    foreach select $selects {
      incr index
      if {[level [at $times $select $instant] $supply]} {lappend selected $index}
    }
    set select [expr {[llength $selected] == 0 ? 0 : ([llength $selected] == 1 ? $selected : -1)}]
    lappend readings [list $count $select]
  }
  return $readings
}

# Counts from a cleared counter: wrong counts, double steps among them, and selects that
# disagree with the count
proc counter::judge {readings} {
  set wrong 0
  set double 0
  set select_errors 0
  set first_wrong -1
  set previous ""
  set strobe 0
  foreach reading $readings {
    lassign $reading count select
    if {$count != $strobe % 16} {
      incr wrong
      if {$first_wrong < 0} {set first_wrong $strobe}
    }
    if {$previous ne "" && $count == ($previous + 2) % 16} {incr double}
    if {$select != $count} {incr select_errors}
    set previous $count
    incr strobe
  }
  return [dict create strobes [expr {$strobe - 1}] wrong_counts $wrong double_counts $double \
      select_errors $select_errors first_wrong_strobe $first_wrong]
}
