set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic_sim.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
  set folder $env(SIGNOFF_DIR)
} else {
  set folder [file join $root build logic_bench]
}

# Icarus gets the RTL alone here. The flow bench runs the routed netlist.
set output [logic_sim::run $folder [list [file join $root logic idac8_logic.sv]]]
foreach line [logic_sim::mismatches $output] {
  puts $line
}
dict for {name value} [logic_sim::figures $output] {
  puts "$name = $value"
}
