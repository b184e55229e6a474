source [file join [file dirname [info script]] measure.tcl]

set lowest ""
foreach case {code0_0v3 code0_0v9 code255_0v3 code255_0v9} {
  set data [measure::read_table [file join $env(SIGNOFF_DIR) stability_$case.dat] {frequency real imaginary}]
  set result [measure::phase_margin [dict get $data frequency] [dict get $data real] [dict get $data imaginary]]
  set margin [dict get $result margin]
  measure::print margin_${case}_deg $margin
  measure::print crossing_${case}_mhz [expr {[dict get $result crossing] / 1e6}]
  if {$lowest eq "" || $margin < $lowest} {set lowest $margin}
}
measure::print phase_margin_deg $lowest
