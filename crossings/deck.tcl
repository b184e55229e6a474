# Deck pieces shared by the crossing runs and the logic's integration-method runs.

set kit $env(PDK_ROOT)/sky130A
set combined $kit/libs.tech/combined
set kit_cells $kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# DECK HEADER
# The same model files, order and parameters as a sign-off run at a corner.
proc header {process temp vdd vddd res cap vout} {
  global combined
  set parameter [dict get {typical nom low low high high} $res]
  set cap_parameter [dict get {typical nom low low high high} $cap]
  set lines [list "* crossing at $process, VDDA $vdd V, VDDD $vddd V, $temp C, res $res, cap $cap"]
  foreach name {MC_MM_SWITCH MC_PR_SWITCH} {lappend lines ".param $name=0"}
  foreach name {corner_factor process_mc_factor mismatch_factor} {lappend lines ".param $name=1"}
  foreach file [list parameters_fet_$process parameters_res_$parameter parameters_cap_$cap_parameter \
      models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
    lappend lines ".include $combined/continuous/$file.spice"
  }
  lappend lines ".include $combined/corners/$process.spice"
  lappend lines ".include $combined/corners/$process/specialized_cells.spice"
  lappend lines ".include $combined/rescap/res_${res}__cap_${cap}.spice"
  lappend lines ".include $combined/rescap/res_${res}__cap_${cap}__lin.spice"
  lappend lines ".option seed=1"
  lappend lines ".temp $temp"
  lappend lines {*}[parameters $vdd $vddd $vout]
  return $lines
}

proc parameters {vdd vddd vout} {
  set lines [list ".param vdd=$vdd" ".param vddd=$vddd"]
  if {$vout ne "none"} {lappend lines ".param vout=$vout"}
  return $lines
}

# CELL NETLISTS
# Our leaf cells from build/spice, the drawn array's extraction, then every kit cell that the
# logic or a deck names.
proc kit_subckts {} {
  global kit_cells
  set channel [open $kit_cells]
  set lines [split [read $channel] "\n"]
  close $channel
  set cells [dict create]
  set name ""
  foreach line $lines {
    if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {set block {}}
    if {$name eq ""} continue
    lappend block $line
    if {[regexp {^\.ends} $line]} {
      dict set cells $name [join $block "\n"]
      set name ""
    }
  }
  return $cells
}

proc cell_netlist {path texts {own_cells 1}} {
  global root kit_subckts
  set out [open $path w]
  set files [expr {$own_cells ? [lsort [glob -nocomplain [file join $root build spice *.spice]]] : {}}]
  if {$own_cells && [llength $files] == 0} {error "no cell netlists in build/spice, run make netlists"}
  if {$own_cells && ![regexp {netlist/idac8_array\.spice} [lindex $texts 0]]} {
    set extracted [file join $root build extracted idac8_array.spice]
    if {![file exists $extracted]} {error "no extracted array in build/extracted, run make crossings"}
    lappend files $extracted
  }
  foreach file $files {
    set channel [open $file]
    puts $out [read $channel]
    close $channel
  }
  set names [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} [join $texts "\n"]]]
  foreach name $names {
    if {![dict exists $kit_subckts $name]} {error "kit has no cell $name"}
    puts $out [dict get $kit_subckts $name]
  }
  close $out
}

# DECK BODY
# Relative includes are made absolute, and the deck's own vout gives way to the header's.
proc deck_body {deck} {
  global root
  set channel [open [file join $root $deck]]
  set lines [split [read $channel] "\n"]
  close $channel
  set title [lindex $lines 0]
  set body {}
  foreach line [lrange $lines 1 end] {
    if {[regexp {^\.include\s+(\S+)} $line -> file] && [file pathtype $file] eq "relative"} {
      set line ".include [file join $root $file]"
    }
    if {[regexp {^\.param\s+vout\s*=} $line]} continue
    # A testbench takes the array's extraction. The headroom deck probes a unit's inner
    # nodes in DC, so it keeps the schematic.
    if {[string match benches/* $deck] && [regexp {^\.include\s+\S+/netlist/idac8_array\.spice$} $line]} continue
    lappend body $line
  }
  return [list $title $body]
}

proc included_text {body} {
  set texts {}
  foreach line $body {
    if {[regexp {^\.include\s+(\S+)} $line -> file]} {
      set channel [open $file]
      lappend texts [read $channel]
      close $channel
    }
  }
  return $texts
}

# ngspice reads .spiceinit from its working folder
proc write_init {folder} {
  global root
  set init [open [file join $folder .spiceinit] w]
  puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
  puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
  close $init
}
