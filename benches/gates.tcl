namespace eval gates {}

# Switch gate lines of the array, in its port order
proc gates::names {} {
  set names {}
  foreach kind {OUT DUMP TEST} {
    for {set segment 0} {$segment < 15} {incr segment} {lappend names GATE_${kind}_U$segment}
  }
  foreach kind {OUT DUMP} {
    for {set bit 0} {$bit < 4} {incr bit} {lappend names GATE_${kind}_B$bit}
  }
  return $names
}

# 1 for each line whose switch the code turns on out of test mode, in the order of names
proc gates::on {code} {
  set upper [expr {$code >> 4}]
  set out {}
  set dump {}
  set test {}
  for {set segment 0} {$segment < 15} {incr segment} {
    set on [expr {$upper > $segment}]
    lappend out $on
    lappend dump [expr {1 - $on}]
    lappend test 0
  }
  set binary_out {}
  set binary_dump {}
  for {set bit 0} {$bit < 4} {incr bit} {
    set on [expr {($code >> $bit) & 1}]
    lappend binary_out $on
    lappend binary_dump [expr {1 - $on}]
  }
  return [concat $out $dump $test $binary_out $binary_dump]
}
