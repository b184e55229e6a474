# Runs every tests/*.test.tcl and closes with the count of passed and failed cases.

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0
set failures {}

# CASE HELPERS
proc near {actual expected tolerance} {
  expr {abs($actual - $expected) <= $tolerance}
}

proc case {name body} {
  global passed failed failures
  if {[catch {uplevel 1 $body} result]} {
    incr failed
    lappend failures "$name: $result"
  } elseif {$result ne "" && !$result} {
    incr failed
    lappend failures "$name: false"
  } else {
    incr passed
  }
}

proc fails {name body pattern} {
  global passed failed failures
  if {[catch {uplevel 1 $body} result]} {
    if {[string match $pattern $result]} {
      incr passed
    } else {
      incr failed
      lappend failures "$name: failed with '$result', expected '$pattern'"
    }
  } else {
    incr failed
    lappend failures "$name: passed, expected a failure"
  }
}

# Runs a post script on data files written into a fresh folder; returns its figures as a dict
proc post {script files} {
  global root
  set folder [file join $root build tests [file rootname [file tail $script]]-[incr ::post_runs]]
  file delete -force $folder
  file mkdir $folder
  dict for {name text} $files {
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
  }
  set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root benches $script] 2>@1]
  set figures [dict create]
  foreach line [split $output "\n"] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
  }
  return $figures
}
set post_runs 0

# Columns as ngspice's wrdata writes them, a scale before each vector
proc wrdata {times args} {
  set text ""
  for {set i 0} {$i < [llength $times]} {incr i} {
    set time [lindex $times $i]
    foreach column $args {append text " $time [lindex $column $i]"}
    append text "\n"
  }
  return $text
}

proc time_grid {stop step} {
  set times {}
  for {set i 0} {$i * $step <= $stop + 1e-15} {incr i} {lappend times [expr {$i * $step}]}
  return $times
}


source [file join $root benches measure.tcl]
foreach test [lsort [glob -directory [file join $root tests] *.test.tcl]] {
  source $test
}

foreach failure $failures {puts "FAILED $failure"}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
