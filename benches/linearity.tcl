source [file join [file dirname [info script]] measure.tcl]

set data [measure::read_table [file join $env(SIGNOFF_DIR) linearity.dat] {code current}]
set currents [dict get $data current]
if {[llength $currents] != 256} {error "expected 256 codes, got [llength $currents]"}

set result [measure::linearity $currents]
measure::print inl_lsb [expr {abs([dict get $result inl])}]
measure::print dnl_lsb [expr {abs([dict get $result dnl])}]
measure::print full_scale_ua [expr {[lindex $currents end] * 1e6}]
measure::print zero_scale_ua [expr {[lindex $currents 0] * 1e6}]
measure::print lsb_ua [expr {[dict get $result lsb] * 1e6}]
