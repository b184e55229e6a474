source [file join [file dirname [info script]] measure.tcl]

set data [measure::read_table [file join $env(SIGNOFF_DIR) itest.dat] {time output test}]
set times [dict get $data time]
set lsb 5e-6

# The end of each tester level, stopping 50 ns ahead of the next edge: test mode off at
# 0.6 and 0.9 V, then on
set windows {off_low 3 off_high 6 on_low 9 on_high 12}
dict for {name end} $windows {
  set from [expr {($end - 1) * 1e-6}]
  set to [expr {($end - 0.05) * 1e-6}]
  foreach column {output test} {
    dict set levels $column $name [measure::average $times [dict get $data $column] $from $to]
  }
}

# A selected segment must read at ITEST, or test mode never started
set selected [expr {[dict get $levels test on_low] / $lsb}]
if {abs($selected - 16) > 1} {error "test mode reads [format %.3g $selected] LSB at ITEST, not one segment"}

# IOUT against the same state with ITEST at 0.6 V. With test mode off, every microampere
# at the pin comes from unselected segments. With it on, the selected segment's own
# compliance moves the pin current too, so the unselected share is read at IOUT instead,
# where any current that enters their wells from the pin must leave.
foreach mode {off on} {
  set output_error($mode) [expr {abs([dict get $levels output ${mode}_high] - [dict get $levels output ${mode}_low]) / $lsb}]
  measure::print iout_error_${mode}_lsb $output_error($mode)
}
set leakage(off) [expr {abs([dict get $levels test off_high]) / $lsb}]
set leakage(on) $output_error(on)
foreach mode {off on} {measure::print leakage_${mode}_lsb $leakage($mode)}
measure::print iout_error_lsb [expr {max($output_error(off), $output_error(on))}]
measure::print leakage_lsb [expr {max($leakage(off), $leakage(on))}]

# The selected segment's own reading at ITEST, 0.9 V against 0.6 V
measure::print selected_shift_lsb [expr {([dict get $levels test on_high] - [dict get $levels test on_low]) / $lsb}]
