# Counts the test segment after every strobe of the logic-only deck, once for each integration setting.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root benches measure.tcl]
source [file join $root crossings figures.tcl]
source [file join $root crossings deck.tcl]
source [file join $root crossings counter.tcl]

# METHOD:STEP or METHOD:STEP:OPTION=VALUE
set runs {gear:20n gear:5n gear:1n gear:0.5n gear:0.2n gear:0.1n gear:1n:trtol=1 gear:1n:reltol=1e-5 trap:20n trap:1n}
if {$argv ne ""} {set runs $argv}
set out_root [file join $root build gear]
set vddd 1.8

set kit_subckts [kit_subckts]
lassign [deck_body crossings/gear.sp] title body

set summary {}
set failures 0
foreach run $runs {
  lassign [split $run :] method step option
  set folder [file join $out_root [string map {: _ = _} $run]]
  file delete -force $folder
  file mkdir $folder

  # METHOD AND STEP
  set lines {}
  foreach line $body {
    if {[regsub {^\.options method=\w+} $line ".options method=$method" line] && $option ne ""} {
      append line "\n.options $option"
    }
    regsub {^(tran\s+\S+\s+\S+\s+\S+)\s+\S+$} $line "\\1 $step" line
    lappend lines $line
  }
  if {[lsearch -glob $lines ".options method=$method*"] < 0 || [lsearch -regexp $lines "^tran .* $step\$"] < 0} {
    error "deck crossings/gear.sp has no method or tran line to set"
  }

  cell_netlist [file join $folder cells.spice] [concat [list [join $lines "\n"]] [included_text $lines]] 0
  set deck [open [file join $folder run.sp] w]
  puts $deck $title
  puts $deck [join [header tt 27 1.8 $vddd typical typical none] "\n"]
  puts $deck ".include cells.spice"
  puts $deck [join $lines "\n"]
  close $deck
  write_init $folder

  set started [clock milliseconds]
  set status ok
  if {[catch {exec sh -c "cd '$folder' && exec ngspice -b run.sp > run.log 2>&1"}]} {set status "ngspice failed"}
  set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
  set channel [open [file join $folder run.log]]
  set errors [figures::ngspice_errors [read $channel]]
  close $channel
  if {$status eq "ok" && $errors ne ""} {set status "ngspice error: $errors"}

  if {$status eq "ok" && [catch {
    set names {time strobe segment0 segment1 segment2 segment3}
    for {set i 0} {$i < 15} {incr i} {lappend names select$i}
    set data [measure::read_table [file join $folder counter.dat] $names]
    set bits {}
    foreach name {segment0 segment1 segment2 segment3} {lappend bits [dict get $data $name]}
    set selects {}
    for {set i 0} {$i < 15} {incr i} {lappend selects [dict get $data select$i]}
    set readings [counter::readings [dict get $data time] [dict get $data strobe] $bits $selects $vddd 20e-9]
    set result [counter::judge $readings]
  } message]} {
    set status "unread: $message"
  }
  if {$status ne "ok"} {
    incr failures
    puts "$run: $status"
    lappend summary [list $run $seconds $status]
    continue
  }
  set counts {}
  foreach reading $readings {lappend counts [lindex $reading 0]}
  set points [llength [dict get $data time]]
  puts "$run: [dict get $result strobes] strobes, [dict get $result wrong_counts] wrong,\
      [dict get $result double_counts] double, [dict get $result select_errors] select errors,\
      first wrong at strobe [dict get $result first_wrong_strobe], $points points, $seconds s"
  puts "  counts $counts"
  lappend summary [list $run $seconds $points {*}$result counts $counts]
}

set channel [open [file join $out_root summary.txt] w]
puts $channel [join $summary "\n"]
close $channel
exit [expr {$failures > 0}]
