source [file join [file dirname [info script]] measure.tcl]

set data [measure::read_table [file join $env(SIGNOFF_DIR) linearity.dat] {step current code}]

# SORT BY CODE
# The sweep visits the codes out of order, one segment turned at a time.
set byCode [dict create]
foreach current [dict get $data current] level [dict get $data code] {
  set code [expr {round($level)}]
  if {abs($level - $code) > 0.01} {error "code source at $level, between codes"}
  if {[dict exists $byCode $code]} {error "code $code read twice"}
  dict set byCode $code $current
}
set currents {}
for {set code 0} {$code < 256} {incr code} {
  if {![dict exists $byCode $code]} {error "code $code not read"}
  lappend currents [dict get $byCode $code]
}

set result [measure::linearity $currents]
measure::print inl_lsb [expr {abs([dict get $result inl])}]
measure::print dnl_lsb [expr {abs([dict get $result dnl])}]
measure::print full_scale_ua [expr {[lindex $currents end] * 1e6}]
measure::print zero_scale_ua [expr {[lindex $currents 0] * 1e6}]
measure::print lsb_ua [expr {[dict get $result lsb] * 1e6}]
