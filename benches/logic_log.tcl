namespace eval logic_log {}

# Returns the bench's figures from the simulator's output. A run that stopped early, printed a
# figure twice or printed no check at all is an error.
proc logic_log::figures {text} {
  set found [dict create]
  foreach line [split $text "\n"] {
    if {[regexp {^(checks|failures|reset_unknowns) = (.*)$} [string trim $line] -> name value]} {
      if {![string is digit -strict $value]} {error "$name is not a count: $value"}
      if {[dict exists $found $name]} {error "$name printed twice"}
      dict set found $name $value
    }
  }
  foreach name {checks failures reset_unknowns} {
    if {![dict exists $found $name]} {error "no $name in the bench output"}
  }
  if {[dict get $found checks] == 0} {error "the bench made no check"}
  if {[lsearch -exact [split $text "\n"] "logic bench done"] < 0} {error "the bench did not finish"}
  return [dict remove $found checks]
}
