# Diagnostic only. Each variant removes one ripple path with an ideal element, so none of
# these decks is ever a sign-off bench.
# Usage: tclsh benches/diagnostics/ripple_paths.tcl RUN_FOLDER OUT_FOLDER, where RUN_FOLDER
# is one corner's folder left by `signoff sim signoff/idac8.toml ripple`.

source [file join [file dirname [file dirname [file normalize [info script]]]] measure.tcl]

lassign $argv run_folder out_folder
if {$out_folder eq ""} {error "usage: ripple_paths.tcl RUN_FOLDER OUT_FOLDER"}

proc slurp {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

proc spit {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# Replaces one exact piece of text, which must be there
proc edit {text from to} {
  if {[string first $from $text] < 0} {error "text not found: $from"}
  return [string map [list $from $to] $text]
}

set deck [slurp [file join $run_folder run.sp]]
set cells [slurp [file join $run_folder cells.spice]]

# IDEAL ELEMENTS
# A follower that holds a bias at its own operating point plus the supply's ripple. The
# held nodes keep their operating-point values for the whole run.
proc follower {name} {
  return "RHOLD_$name ${name}_BIAS ${name}_HELD 1G
CHOLD_$name ${name}_HELD VSS 1
RHOLD_SUPPLY_$name VDDA ${name}_SUPPLY_HELD 1G
CHOLD_SUPPLY_$name ${name}_SUPPLY_HELD VSS 1
BFOLLOW_$name $name VSS V = V(VDDA) + V(${name}_HELD) - V(${name}_SUPPLY_HELD)
"
}

# Renames one node on the bias instance's line
proc rename_bias_node {deck node} {
  if {![regexp -line {^XBIAS .* idac8_bias$} $deck line]} {error "no bias instance"}
  set words [split $line " "]
  set index [lsearch -exact $words $node]
  if {$index < 0} {error "no $node on the bias instance"}
  set renamed [join [lreplace $words $index $index ${node}_BIAS] " "]
  return [edit $deck "$line\n" "$renamed\n[follower $node]"]
}

proc vbp_follower {deck cells} {
  return [list [rename_bias_node $deck VBP] $cells]
}

proc vbc_follower {deck cells} {
  return [list [rename_bias_node $deck VBC] $cells]
}

# Every supply of the drivers, the gate rail too, from a quiet source
proc quiet_drivers {deck cells} {
  if {![regexp -line {^XDRIVERS (VDDA (VGATE )?)VSS } $deck line supplies]} {error "no driver instance"}
  set quiet [regsub -all {\S+} [string trim $supplies] DRIVER_SUPPLY]
  set deck [edit $deck $line "VQUIET DRIVER_SUPPLY VSS {vdd}\nXDRIVERS $quiet VSS "]
  return [list $deck $cells]
}

proc quiet_holder {deck cells} {
  if {![regexp -line {^XHOLDER VDDA } $deck line]} {error "no holder instance"}
  set deck [edit $deck $line "VQUIET_HOLDER HOLDER_SUPPLY VSS {vdd}\nXHOLDER HOLDER_SUPPLY "]
  return [list $deck $cells]
}

# Zero junction areas and perimeters of MP and MC in every unit
proc no_junctions {deck cells} {
  if {![regexp -line {^X\S+ .* idac8_unit$} [lindex [regexp -inline {\.subckt idac8_array .*?\.ends} $cells] 0]]} {
    error "the array in the cells is not built of idac8_unit, run the ripple testbench with --schematic"
  }
  set start [string first ".subckt idac8_unit " $cells]
  set end [string first ".ends idac8_unit" $cells $start]
  if {$start < 0 || $end < 0} {error "no idac8_unit in the cells"}
  set unit [string range $cells $start $end]
  set count [regsub -all {(\m(ad|as|pd|ps))='[^']*'} $unit {\1=0} unit]
  if {$count != 8} {error "expected 8 junction parameters in idac8_unit, found $count"}
  set cells [string replace $cells $start $end $unit]
  return [list $deck $cells]
}

proc output_at {volts} {
  return [list apply {{volts deck cells} {
    return [list [edit $deck "VOUT IOUT 0 {vout}" "VOUT IOUT 0 $volts"] $cells]
  }} $volts]
}

proc all_quiet {deck cells} {
  foreach step {vbp_follower vbc_follower quiet_drivers no_junctions quiet_holder} {
    lassign [$step $deck $cells] deck cells
  }
  return [list $deck $cells]
}

set variants [list \
  baseline {} \
  vbp_follower vbp_follower \
  vbc_follower vbc_follower \
  quiet_drivers quiet_drivers \
  no_junctions no_junctions \
  quiet_holder quiet_holder \
  all_quiet all_quiet \
  all_quiet_0.8 [list all_quiet [output_at 0.8]] \
  all_quiet_0.3 [list all_quiet [output_at 0.3]] \
]

# RUNS
file mkdir $out_folder
set phasors [dict create]
foreach {name steps} $variants {
  set folder [file join $out_folder $name]
  file mkdir $folder
  set variant_deck $deck
  set variant_cells $cells
  foreach step $steps {
    lassign [{*}$step $variant_deck $variant_cells] variant_deck variant_cells
  }
  spit [file join $folder run.sp] $variant_deck
  spit [file join $folder cells.spice] $variant_cells
  # The kit's ngspice settings, which select the BSIM compatibility mode that signoff runs in
  file copy -force [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $folder .spiceinit]

  # A finished run of the same deck is read again, not rerun
  set done [file join $folder done.sp]
  set inputs "[slurp [file join $folder .spiceinit]]$variant_deck$variant_cells"
  if {![file exists $done] || [slurp $done] ne $inputs} {
    file delete $done
    if {[catch {exec sh -c "cd $folder && ngspice -b run.sp > run.log 2>&1"} message]} {
      error "$name: ngspice failed: $message"
    }
    spit $done $inputs
  }
  set log [slurp [file join $folder run.log]]
  if {[regexp -line {^.*(Error|error:).*$} $log line]} {error "$name: $line"}
  if {![string match "*Compatibility modes selected: hs a*" $log]} {error "$name: not run in the kit's compatibility mode"}

  set data [measure::read_table [file join $folder ripple.dat] {time output vdda tracking margin}]
  set times [dict get $data time]
  dict set phasors $name output [measure::phasor $times [dict get $data output] 1e6 4]
  dict set phasors $name supply [measure::phasor $times [dict get $data vdda] 1e6 4]
  dict set phasors $name tracking [measure::tone $times [dict get $data tracking] 1e6 4]
  puts stderr "$name done"
}

# TABLE
# Each variant's own ripple, and what the baseline loses when that path is removed
set reference [dict get $phasors baseline supply]
lassign [dict get $phasors baseline output] base_sine base_cosine
puts [format "%-16s %10s %8s %12s %8s %10s" variant ripple_ua deg removed_ua deg vbp_mv]
foreach {name steps} $variants {
  set output [dict get $phasors $name output]
  lassign $output sine cosine
  set removed [list [expr {$base_sine - $sine}] [expr {$base_cosine - $cosine}]]
  set removed_amplitude [expr {hypot([lindex $removed 0], [lindex $removed 1])}]
  set removed_phase [expr {$removed_amplitude > 0 ? [format %.0f [measure::phase $removed $reference]] : "-"}]
  puts [format "%-16s %10.3f %8.0f %12.3f %8s %10.4f" $name [expr {1e6 * hypot($sine, $cosine)}] \
    [measure::phase $output $reference] [expr {1e6 * $removed_amplitude}] $removed_phase \
    [expr {1e3 * [dict get $phasors $name tracking]}]]
}
