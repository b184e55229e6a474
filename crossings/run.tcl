# Runs the whole-circuit testbenches at the range crossings that the sign-off corners leave out.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root crossings figures.tcl]
source [file join $root crossings deck.tcl]

set out_root [file join $root build crossings]

# CROSSINGS
# name process temp vdd vddd res cap
set crossings {
  ss_cold_low_rc   ss  -20 1.71 1.89 low     low
  ff_hot_low_vdda  ff   85 1.71 1.71 high    high
  tt_vddd_high     tt   27 1.71 1.89 typical typical
  tt_vddd_low      tt   27 1.89 1.71 typical typical
  tt_rc_high       tt   27 1.8  1.8  high    high
  tt_rc_low        tt   27 1.8  1.8  low     low
}

# LOCKED CORNERS
# Run only when named, to compare a crossing with its neighbour on the same commit.
set corners {
  tt               tt   27 1.8  1.8  typical typical
  ss_cold          ss  -20 1.71 1.89 high    high
  ss_hot           ss   85 1.71 1.71 high    high
  ff_hot           ff   85 1.89 1.71 low     low
}

# BENCHES
# name vout (none for a deck without the parameter). Testbenches come from benches/ with
# their post scripts; a deck in crossings/ prints its own figures.
set benches {
  stability none
  supply    none
  linearity 0.9
  headroom  0.9
  ripple    0.9
  ripple    0.3
  settling  none
  function  none
}

proc deck_path {bench} {
  global root
  if {[file exists [file join $root crossings $bench.sp]]} {return crossings/$bench.sp}
  return benches/$bench.sp
}

# ONE RUN
proc prepare {crossing bench vout} {
  global root out_root crossings corners
  foreach {name process temp vdd vddd res cap} [concat $crossings $corners] {
    if {$name eq $crossing} break
  }
  if {$name ne $crossing} {error "no crossing $crossing"}

  set folder [file join $out_root $crossing [expr {$vout eq "none" ? $bench : "${bench}_vout_$vout"}]]
  file delete -force $folder
  file mkdir $folder

  lassign [deck_body [deck_path $bench]] title body
  cell_netlist [file join $folder cells.spice] [concat [list [join $body "\n"]] [included_text $body]]

  set deck [open [file join $folder run.sp] w]
  puts $deck $title
  puts $deck [join [header $process $temp $vdd $vddd $res $cap $vout] "\n"]
  puts $deck ".include cells.spice"
  set end [lsearch -regexp $body {^\.end\s*$}]
  if {$end < 0} {error "deck $bench has no .end"}
  puts $deck [join [lrange $body 0 [expr {$end - 1}]] "\n"]
  puts $deck [join [parameters $vdd $vddd $vout] "\n"]
  puts $deck ".end"
  close $deck

  write_init $folder
  return $folder
}

# QUEUE
# Each finished ngspice starts the next run, so at most -jobs run at once.
set jobs 2
set selected {}
set only_benches {}
for {set i 0} {$i < [llength $argv]} {incr i} {
  set word [lindex $argv $i]
  if {$word eq "-jobs"} {
    set jobs [lindex $argv [incr i]]
  } elseif {$word eq "-bench"} {
    lappend only_benches [lindex $argv [incr i]]
  } else {
    lappend selected $word
  }
}
if {$jobs < 1 || $jobs > 2} {error "at most two ngspice at once, not $jobs"}
if {$selected eq ""} {
  foreach {name process temp vdd vddd res cap} $crossings {lappend selected $name}
}

set kit_subckts [kit_subckts]
set queue {}
foreach {bench vout} $benches {
  if {$only_benches ne "" && $bench ni $only_benches} continue
  foreach crossing $selected {
    lappend queue [list $crossing $bench $vout]
  }
}

set running 0
set left [llength $queue]
set results {}

proc start_next {} {
  global queue running
  if {[llength $queue] == 0} return
  set queue [lassign $queue run]
  lassign $run crossing bench vout
  set folder [prepare $crossing $bench $vout]
  set started [clock milliseconds]
  set channel [open "|sh -c {cd '$folder' && exec ngspice -b run.sp > run.log 2>&1}" r]
  fconfigure $channel -blocking 0
  fileevent $channel readable [list finish $channel $run $folder $started]
  incr running
  puts "started $crossing $bench [expr {$vout eq "none" ? "" : "at $vout V"}]"
}

proc finish {channel run folder started} {
  global running left results root env
  read $channel
  if {![eof $channel]} return
  fconfigure $channel -blocking 1
  set status ok
  if {[catch {close $channel} message]} {set status "ngspice failed"}
  set seconds [expr {([clock milliseconds] - $started) / 1000}]
  lassign $run crossing bench vout

  set log [file join $folder run.log]
  if {$status eq "ok" && [figures::ngspice_errors [read_file $log]] ne ""} {
    set status "ngspice error: [figures::ngspice_errors [read_file $log]]"
  }
  set output ""
  if {$status eq "ok" && [deck_path $bench] eq "benches/$bench.sp"} {
    set env(SIGNOFF_DIR) $folder
    if {[catch {exec tclsh [file join $root benches $bench.tcl] 2>@1} output]} {
      set status "post failed: [lindex [split $output \n] 0]"
    }
    set channel [open [file join $folder post.log] w]
    puts $channel $output
    close $channel
  }
  set figures {}
  if {$status eq "ok" && [catch {figures::parse [read_file $log]\n$output} figures]} {
    set status "unread output: $figures"
    set figures {}
  }
  lappend results [list $crossing $bench $vout $seconds $status $figures]
  set channel [open [file join $folder result.txt] w]
  puts $channel [list $::commit $crossing $bench $vout $seconds $status $figures]
  close $channel
  puts "finished $crossing $bench [expr {$vout eq "none" ? "" : "at $vout V "}]in $seconds s: $status"
  incr running -1
  incr left -1
  start_next
}

proc read_file {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

set commit [exec git -C $root rev-parse --short HEAD]
if {[exec git -C $root status --porcelain -- cells netlist logic benches] ne ""} {append commit "+changes"}

for {set i 0} {$i < $jobs} {incr i} {start_next}
while {$left > 0} {vwait left}

# SUMMARY
# Every run folder under build/crossings, so a later run of a few crossings adds to the table.
set summary [open [file join $out_root figures.csv] w]
puts $summary "commit,crossing,bench,vout,seconds,status,figure,value"
foreach file [lsort [glob -nocomplain [file join $out_root * * result.txt]]] {
  lassign [read_file $file] run_commit crossing bench vout seconds status figures
  if {$status ne "ok"} {
    puts $summary [join [list $run_commit $crossing $bench $vout $seconds "\"$status\"" "" ""] ,]
    continue
  }
  foreach {figure value} $figures {
    puts $summary [join [list $run_commit $crossing $bench $vout $seconds ok $figure $value] ,]
  }
}
close $summary

set failures 0
foreach result $results {
  if {[lindex $result 4] ne "ok"} {incr failures}
}
puts "[llength $results] runs, $failures failed, figures in [file join $out_root figures.csv]"
exit [expr {$failures > 0}]
