source [file join [file dirname [info script]] measure.tcl]

set data [measure::read_table [file join $env(SIGNOFF_DIR) supply.dat] {time supply output}]
set times [dict get $data time]

set midscale [measure::average $times [dict get $data supply] 3e-6 5e-6]
set array [measure::average $times [dict get $data output] 7e-6 9e-6]

measure::print extra_ua [expr {1e6 * ($midscale - $array)}]
measure::print midscale_supply_ua [expr {1e6 * $midscale}]
measure::print array_ua [expr {1e6 * $array}]
