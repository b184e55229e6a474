# Parsing and selection in the datasheet's plot script

source [file join $root doc plots.tcl]

set plot_cases [file join $root tests cases]
set plot_folder [file join $root build tests plots]
file delete -force $plot_folder
file mkdir $plot_folder

# VALUES TABLE
case plots_values_read {
  set values [plots::read_values [file join $plot_cases plots_values.csv]]
  expr {[llength $values] == 7 && [lindex $values 4] eq {full_scale {tt vout=0.3} 1276.52 uA schematic}}
}

fails plots_values_missing {plots::read_values [file join $plot_cases plots_absent.csv]} "no values file*"
fails plots_values_short_line {plots::read_values [file join $plot_cases plots_values_short_line.csv]} "line of 4 fields*"
fails plots_values_text {plots::read_values [file join $plot_cases plots_values_text_value.csv]} "not a number*"
fails plots_values_header {plots::read_values [file join $plot_cases plots_values_no_header.csv]} "unexpected header*"

case plots_entries_corner {
  set values [plots::read_values [file join $plot_cases plots_values.csv]]
  set found [plots::entries $values dnl ss_cold]
  expr {[llength $found] == 2 && [lindex $found 0 1] eq "ss_cold vout=0.9 sample 1"}
}

fails plots_entries_none {
  plots::entries [plots::read_values [file join $plot_cases plots_values.csv]] dnl ff_hot
} "row dnl has no entry at ff_hot"

# Unequal values in both orders
foreach {first second} {0.2 0.4 0.4 0.2} {
  case plots_worst_${first}_$second {
    set worst [plots::worst [list [list dnl a $first LSB schematic] [list dnl b $second LSB schematic]]]
    expr {[lindex $worst 2] == 0.4}
  }
}

foreach {first second} {0.2 -0.4 -0.4 0.2} {
  case plots_largest_${first}_$second {
    expr {[plots::largest [list 0.0 $first $second]] == -0.4}
  }
}

# PLACES
foreach {where folder} {
  tt tt
  {tt vout=0.3} tt_vout_0.3
  {ss_cold vout=0.9 sample 9} ss_cold_vout_0.9_sample_9
  {ff_hot vout=0.9 sample 10} ff_hot_vout_0.9_sample_10
} {
  case "plots_folder_$folder" {
    expr {[plots::folder $where] eq $folder}
  }
}

foreach where {{tt  vout=0.9} {sample 9 tt} {tt vout=0.9 sample} {} {tt vout=high}} {
  fails "plots_place_garbled_$where" {plots::place $where} "unparsed place*"
}

# LINEARITY DATA
# A linearity run visits the codes out of order, so the cases are written in a shuffled order.
proc linearity_run {name currents {codes ""}} {
  global plot_folder
  if {$codes eq ""} {
    for {set code 0} {$code < [llength $currents]} {incr code} {lappend codes $code}
  }
  set count [llength $codes]
  set steps {}
  set levels {}
  set values {}
  for {set step 0} {$step < $count} {incr step} {
    set code [lindex $codes [expr {$step * 37 % $count}]]
    lappend steps $step
    lappend levels $code
    lappend values [lindex $currents [expr {int($code)}]]
  }
  set path [file join $plot_folder $name.dat]
  set channel [open $path w]
  puts -nonewline $channel [wrdata $steps $values $levels]
  close $channel
  return $path
}

set ideal {}
for {set code 0} {$code < 256} {incr code} {lappend ideal [expr {$code * 5e-6}]}

case plots_code_order {
  set currents [plots::code_currents [linearity_run ordered $ideal]]
  expr {[llength $currents] == 256 && [near [lindex $currents 17] 85e-6 1e-15] && [near [lindex $currents 255] 1.275e-3 1e-15]}
}

fails plots_code_missing {
  set codes {}
  for {set code 0} {$code < 256} {incr code} {if {$code != 200} {lappend codes $code}}
  plots::code_currents [linearity_run missing $ideal $codes]
} "code 200 not read*"

fails plots_code_twice {
  set codes {}
  for {set code 0} {$code < 256} {incr code} {lappend codes $code}
  plots::code_currents [linearity_run twice $ideal [linsert $codes 9 9]]
} "code 9 read twice*"

fails plots_code_between {
  set codes {}
  for {set code 0} {$code < 256} {incr code} {lappend codes [expr {$code == 40 ? 40.5 : $code}]}
  plots::code_currents [linearity_run between $ideal $codes]
} "*between codes*"

fails plots_code_no_file {plots::code_currents [file join $plot_folder absent.dat]} "no data file*"

# Code 16 half an LSB high: DNL +0.5 into it and -0.5 out of it, INL +0.5 at it
case plots_linearity_known {
  set bumped [lreplace $ideal 16 16 [expr {16.5 * 5e-6}]]
  set errors [plots::linearity_errors $bumped]
  set dnl [dict get $errors dnl]
  set inl [dict get $errors inl]
  expr {[llength $dnl] == 255 && [llength $inl] == 256
    && [near [lindex $dnl 15] 0.5 1e-9] && [near [lindex $dnl 16] -0.5 1e-9]
    && [near [lindex $inl 16] 0.5 1e-9] && [near [lindex $inl 15] 0 1e-9]
    && [near [dict get $errors lsb] 5e-6 1e-15]}
}

# The same extremes as the linearity post script gives, on a bowed transfer with a step in it
case plots_linearity_agrees {
  set bent {}
  for {set code 0} {$code < 256} {incr code} {
    lappend bent [expr {($code + 0.3 * sin(acos(-1) * $code / 255) + ($code >= 128 ? -0.2 : 0)) * 5e-6}]
  }
  set errors [plots::linearity_errors $bent]
  set reference [measure::linearity $bent]
  expr {[near [plots::largest [dict get $errors inl]] [dict get $reference inl] 1e-9]
    && [near [plots::largest [dict get $errors dnl]] [dict get $reference dnl] 1e-9]}
}

fails plots_linearity_falling {plots::linearity_errors [lreverse $ideal]} "transfer does not rise*"
fails plots_linearity_short {plots::linearity_errors {0 1e-6}} "*at least three*"

fails plots_columns_unequal {
  plots::write_columns [file join $plot_folder unequal.dat] {1 2 3} {1 2}
} "columns of unequal length*"

# POST LOGS AND REPORT
case plots_post_read {
  set figures [plots::read_post [file join $plot_cases plots_post.log]]
  expr {[dict size $figures] == 4 && [dict get $figures settle_fall_ns] == 17.0426}
}

fails plots_post_garbled {plots::read_post [file join $plot_cases plots_post_garbled.log]} "unparsed line*settle_fall_ns: 17.0426"
fails plots_post_missing {plots::read_post [file join $plot_cases plots_absent.log]} "no post log*"

case plots_report_area {
  expr {[plots::report_figure [file join $plot_cases plots_report.json] idac8_array.area_um2] == 144299.0175}
}

# The dot in the name is literal, so a look-alike name must not match
fails plots_report_absent {
  plots::report_figure [file join $plot_cases plots_report.json] idac8_array.area
} "no figure idac8_array.area in*"
fails plots_report_dot {
  plots::report_figure [file join $plot_cases plots_report.json] idac8_arrayXarea_um2
} "no figure*"

case plots_row_summary {
  set lines [plots::row_summary [plots::read_values [file join $plot_cases plots_values.csv]]]
  expr {[lindex $lines 0] eq "dnl: least 0.044 at ss_cold vout=0.9 sample 2, tt 0.047 to 0.062, greatest 0.071 at ss_cold vout=0.9 sample 1 (LSB, schematic)"
    && [llength $lines] == 3}
}
