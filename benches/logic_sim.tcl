namespace eval logic_sim {
  variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Compiles the testbench with the given sources in Icarus, runs it in folder and returns its output
proc logic_sim::run {folder sources args} {
  foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {error "$tool is not on the PATH"}
  }
  file mkdir $folder
  set image [file join $folder idac8_logic_tb.vvp]
  file delete $image
  if {[catch {exec iverilog -g2012 {*}$args -o $image {*}$sources \
      [file join $logic_sim::root logic idac8_logic_tb.sv] 2>@1} message]} {
    error "iverilog failed: $message"
  }
  if {[catch {exec vvp -n $image 2>@1} output]} {
    error "vvp failed: $output"
  }
  set channel [open [file join $folder vvp.log] w]
  puts $channel $output
  close $channel
  return $output
}

# Returns the bench's figures from the simulator's output. A run that stopped early, printed a
# figure twice or printed no check at all is an error.
proc logic_sim::figures {text} {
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

# The first twenty mismatches and unknowns
proc logic_sim::mismatches {text} {
  return [lrange [lsearch -all -inline -regexp [split $text "\n"] {^(mismatch|unknown)}] 0 19]
}
