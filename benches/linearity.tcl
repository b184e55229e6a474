source [file join [file dirname [info script]] measure.tcl]

set currents [measure::code_currents [file join $env(SIGNOFF_DIR) linearity.dat]]

set result [measure::linearity $currents]
measure::print inl_lsb [expr {abs([dict get $result inl])}]
measure::print dnl_lsb [expr {abs([dict get $result dnl])}]
measure::print full_scale_ua [expr {[lindex $currents end] * 1e6}]
measure::print zero_scale_ua [expr {[lindex $currents 0] * 1e6}]
measure::print lsb_ua [expr {[dict get $result lsb] * 1e6}]
