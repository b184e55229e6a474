source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches function_schedule.tcl]

namespace eval plots {
  variable root [file dirname [file dirname [file normalize [info script]]]]
  variable corners {tt ss_cold ss_hot ff_hot}
  variable size {680,400}
  variable tall {680,540}
}

# VALUES TABLE
# Every line of a run's spec/values.csv as {row where value unit netlist}
proc plots::read_values {path} {
  if {![file readable $path]} {error "no values file $path"}
  set channel [open $path]
  set lines [split [string trimright [read $channel] "\n"] "\n"]
  close $channel

  set header [lindex $lines 0]
  if {$header ne "row,where,value,unit,netlist"} {error "unexpected header in $path: $header"}
  set entries {}
  foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5} {error "line of [llength $fields] fields in $path: $line"}
    if {![string is double -strict [lindex $fields 2]]} {error "not a number in $path: $line"}
    lappend entries $fields
  }
  if {[llength $entries] == 0} {error "no rows in $path"}
  return $entries
}

# Entries of one row, at one corner if given
proc plots::entries {values row {corner ""}} {
  set found {}
  foreach entry $values {
    if {[lindex $entry 0] ne $row} continue
    if {$corner ne "" && [dict get [place [lindex $entry 1]] corner] ne $corner} continue
    lappend found $entry
  }
  if {[llength $found] == 0} {error "row $row has no entry[expr {$corner eq "" ? "" : " at $corner"}]"}
  return $found
}

proc plots::worst {entries} {
  set worst ""
  foreach entry $entries {
    if {$worst eq "" || [lindex $entry 2] > [lindex $worst 2]} {set worst $entry}
  }
  if {$worst eq ""} {error "no entries to choose from"}
  return $worst
}

# Corner, output voltage and sample of a place such as "ss_cold vout=0.9 sample 9"
proc plots::place {where} {
  if {![regexp {^([a-z]\w*)(?: vout=([0-9.]+))?(?: sample ([0-9]+))?$} $where -> corner vout sample]} {
    error "unparsed place: $where"
  }
  return [dict create corner $corner vout $vout sample $sample]
}

# Name of the run folder that sign-off gives a place
proc plots::folder {where} {
  set place [place $where]
  set name [dict get $place corner]
  if {[dict get $place vout] ne ""} {append name _vout_[dict get $place vout]}
  if {[dict get $place sample] ne ""} {append name _sample_[dict get $place sample]}
  return $name
}

# LINEARITY
# Output current of every code of one linearity run, in code order
proc plots::code_currents {path} {
  return [measure::code_currents $path]
}

# DNL of codes 1 to 255 and INL of codes 0 to 255 against the endpoint line, in LSB
proc plots::linearity_errors {currents} {
  set count [llength $currents]
  if {$count < 3} {error "linearity needs at least three codes, got $count"}
  set first [lindex $currents 0]
  set lsb [expr {([lindex $currents end] - $first) / ($count - 1.0)}]
  if {$lsb <= 0} {error "transfer does not rise, no LSB"}

  set dnl {}
  set inl {}
  for {set code 0} {$code < $count} {incr code} {
    set current [lindex $currents $code]
    lappend inl [expr {($current - $first) / $lsb - $code}]
    if {$code > 0} {
      lappend dnl [expr {($current - [lindex $currents [expr {$code - 1}]]) / $lsb - 1.0}]
    }
  }
  return [dict create dnl $dnl inl $inl lsb $lsb]
}

proc plots::largest {values} {
  set largest 0.0
  foreach value $values {
    if {abs($value) > abs($largest)} {set largest $value}
  }
  return $largest
}

# GNUPLOT
proc plots::write_columns {path args} {
  set count [llength [lindex $args 0]]
  foreach column $args {
    if {[llength $column] != $count} {error "columns of unequal length for $path"}
  }
  set channel [open $path w]
  for {set i 0} {$i < $count} {incr i} {
    puts $channel [join [lmap column $args {lindex $column $i}] " "]
  }
  close $channel
}

# Runs one gnuplot script. Anything gnuplot writes to stderr stops the run, warnings too.
proc plots::draw {name size script} {
  variable root
  if {[auto_execok gnuplot] eq ""} {error "gnuplot not found (Debian package gnuplot-nox)"}
  set png [file join $root doc datasheet_$name.png]
  set work [file join $root build plots]
  set commands [file join $work $name.gp]
  set channel [open $commands w]
  puts $channel "set terminal pngcairo size $size font 'DejaVu Sans,10' linewidth 1.2 noenhanced"
  puts $channel "set output '$png'"
  puts $channel "set grid lc rgb '#dddddd'"
  puts $channel $script
  puts $channel "unset output"
  close $channel
  file delete $png
  exec gnuplot $commands
  if {![file exists $png] || [file size $png] == 0} {error "gnuplot wrote no $png"}
  return $png
}

# PLOTS
proc plots::linearity_plot {run values} {
  variable root
  set work [file join $root build plots]

  # DNL and INL of every mismatch sample, by its place
  set errors [dict create]
  set chosen [dict create]
  foreach entry [entries $values dnl] {
    set where [lindex $entry 1]
    set result [linearity_errors [code_currents [file join $run spec linearity [folder $where] linearity.dat]]]
    dict set errors $where $result
    set group [expr {[dict get [place $where] corner] eq "tt" ? "tt" : "other"}]
    foreach figure {dnl inl} {
      set value [expr {abs([largest [dict get $result $figure]])}]
      if {![dict exists $chosen $figure $group] || $value > [lindex [dict get $chosen $figure $group] 1]} {
        dict set chosen $figure $group [list $where $value]
      }
    }
  }

  # The worst sample at tt and the worst at any other corner, for each figure
  set codes {}
  for {set code 0} {$code < 256} {incr code} {lappend codes $code}
  set map [list WORK $work]
  foreach figure {dnl inl} {
    foreach group {tt other} {
      if {![dict exists $chosen $figure $group]} {error "no mismatch sample for $figure in group $group"}
      set where [lindex [dict get $chosen $figure $group] 0]
      set axis [expr {$figure eq "dnl" ? [lrange $codes 1 end] : $codes}]
      write_columns [file join $work linearity_${figure}_$group.dat] $axis [dict get $errors $where $figure]
      lappend map [string toupper ${figure}_$group] $where
    }
  }

  draw linearity $plots::tall [string map $map {
    set multiplot layout 2,1
    set xrange [0:255]
    set xtics 32
    set key top left opaque
    set ylabel 'DNL (LSB)'
    set yrange [-0.1:0.1]
    plot 'WORK/linearity_dnl_tt.dat' with impulses lw 2 lc rgb '#1f77b4' title 'DNL_TT', \
         'WORK/linearity_dnl_other.dat' with points pt 7 ps 0.3 lc rgb '#d62728' title 'DNL_OTHER'
    set xlabel 'Code'
    set ylabel 'INL (LSB)'
    set yrange [-0.2:0.2]
    plot 'WORK/linearity_inl_tt.dat' with lines lw 2.5 lc rgb '#9ecae1' title 'INL_TT', \
         'WORK/linearity_inl_other.dat' with lines lc rgb '#d62728' title 'INL_OTHER'
    unset multiplot
  }]
  return $chosen
}

proc plots::full_scale_plot {run values array_values} {
  variable root
  variable corners
  set work [file join $root build plots]

  set lines {}
  set spread {}
  set index 0
  foreach corner $corners {
    set row [list $index $corner]
    foreach {table name} [list $values full_scale $array_values array_full_scale] {
      foreach vout {0.3 0.9} {
        set value ""
        foreach entry [entries $table $name $corner] {
          if {[dict get [place [lindex $entry 1]] vout] eq $vout} {set value [lindex $entry 2]}
        }
        if {$value eq ""} {error "row $name has no entry at $corner vout=$vout"}
        lappend row $value
      }
    }

    # Code 255 of every mismatch sample at this corner
    set samples {}
    foreach entry [entries $values dnl $corner] {
      set currents [code_currents [file join $run spec linearity [folder [lindex $entry 1]] linearity.dat]]
      lappend samples [expr {1e6 * [lindex $currents end]}]
    }
    set samples [lsort -real $samples]
    lappend row [lindex $samples 0] [lindex $samples end]
    lappend spread $corner [lindex $samples 0] [lindex $samples end] [llength $samples]
    lappend lines [join $row " "]
    incr index
  }
  set channel [open [file join $work full_scale.dat] w]
  puts $channel [join $lines "\n"]
  close $channel

  draw full_scale $plots::size [string map [list WORK $work] {
    set xrange [-0.5:3.5]
    set yrange [1230:1320]
    set ylabel 'Full scale (uA)'
    set key outside bottom center horizontal maxrows 3
    set arrow from -0.5,1236.75 to 3.5,1236.75 nohead dt 2 lc rgb '#888888'
    set arrow from -0.5,1313.25 to 3.5,1313.25 nohead dt 2 lc rgb '#888888'
    plot 'WORK/full_scale.dat' using ($1+0.15):(($7+$8)/2):7:8:xtic(2) with yerrorbars pt 0 lc rgb '#999999' title 'mismatch samples, 0.9 V', \
         '' using ($1-0.15):3 with points pt 7 lc rgb '#1f77b4' title 'schematic array, 0.3 V', \
         '' using ($1-0.15):4 with points pt 5 lc rgb '#1f77b4' title 'schematic array, 0.9 V', \
         '' using ($1):5 with points pt 6 lc rgb '#d62728' title 'extracted array, 0.3 V', \
         '' using ($1):6 with points pt 4 lc rgb '#d62728' title 'extracted array, 0.9 V'
  }]
  return $spread
}

# The 0 to 255 step of one run as {edge final times output}, in s and A. The settling testbench
# steps at 1 us. Where a run has no settling folder the function testbench stands in, with its
# load current and the first 0 to 255 edge of its schedule.
proc plots::step_wave {run where} {
  set settling [file join $run spec settling [folder $where] settling.dat]
  if {[file exists $settling]} {
    set data [measure::read_table $settling {time output dump vdda}]
    set edge 1e-6
    set end 3e-6
  } else {
    set data [measure::read_table [file join $run spec function [folder $where] function.dat] {time output test vdda vgate}]
    set edge ""
    foreach {start code} [schedule::full_scale_steps] {
      if {$code == 255} {
        set edge [expr {$start * 1e-6}]
        break
      }
    }
    if {$edge eq ""} {error "the function schedule has no step to 255"}
    set end [expr {$edge + $schedule::hold_us * 1e-6}]
  }

  # Final value read at the end of the hold, as the settling post script does
  set times [dict get $data time]
  set output [dict get $data output]
  set final [measure::average $times $output [expr {$end - 0.4e-6}] [expr {$end - 0.05e-6}]]
  return [list $edge $final $times $output]
}

proc plots::step_plot {run values} {
  variable root
  set work [file join $root build plots]
  set row [expr {[file isdirectory [file join $run spec settling]] ? "settling" : "function"}]
  set places [list [lindex [entries $values $row tt] 0] [worst [entries $values $row]]]

  set titles {}
  set index 0
  foreach entry $places {
    set where [lindex $entry 1]
    lassign [step_wave $run $where] edge final times output
    set steps {}
    set currents {}
    set errors {}
    foreach time $times value $output {
      if {$time < $edge - 20e-9 || $time > $edge + 80e-9} continue
      lappend steps [expr {($time - $edge) * 1e9}]
      lappend currents [expr {$value * 1e3}]
      lappend errors [expr {($value - $final) / 5e-6}]
    }
    if {[llength $steps] < 10} {error "run $where has too few points around the step"}
    write_columns [file join $work step_$index.dat] $steps $currents $errors
    lappend titles [format "%s, %s row %.3g %s" $where $row [lindex $entry 2] [lindex $entry 3]]
    incr index
  }

  draw step $plots::tall [string map [list WORK $work TYPICAL [lindex $titles 0] EXTREME [lindex $titles 1]] {
    set multiplot layout 2,1
    set xrange [-20:80]
    set key bottom right opaque
    set ylabel 'IOUT (mA)'
    set yrange [-0.5:2]
    plot 'WORK/step_0.dat' using 1:2 with lines lc rgb '#1f77b4' title 'TYPICAL', \
         'WORK/step_1.dat' using 1:2 with lines lc rgb '#d62728' title 'EXTREME'
    set xlabel 'Time from the code edge (ns)'
    set ylabel 'Error from final value (LSB)'
    set yrange [-4:4]
    set key top right opaque
    set arrow from -20,1 to 80,1 nohead dt 2 lc rgb '#888888'
    set arrow from -20,-1 to 80,-1 nohead dt 2 lc rgb '#888888'
    plot 'WORK/step_0.dat' using 1:3 with lines lc rgb '#1f77b4' title 'TYPICAL', \
         'WORK/step_1.dat' using 1:3 with lines lc rgb '#d62728' title 'EXTREME'
    unset multiplot
  }]
  return $places
}

proc plots::ripple_plot {run array_run values array_values} {
  variable root
  set work [file join $root build plots]
  set schematic [worst [entries $values supply_ripple]]
  set extracted [worst [entries $array_values array_supply_ripple]]

  set titles {}
  set index 0
  foreach {folder entry} [list [file join $run spec ripple] $schematic [file join $array_run spec array_ripple] $extracted] {
    set where [lindex $entry 1]
    set data [measure::read_table [file join $folder [folder $where] ripple.dat] {time output vdda tracking margin}]

    # Last four periods, each waveform less its own mean
    set times [dict get $data time]
    set from 2e-6
    set to [lindex $times end]
    if {$to < 5.9e-6} {error "ripple run $where ends at $to s"}
    set output_mean [measure::average $times [dict get $data output] $from $to]
    set supply_mean [measure::average $times [dict get $data vdda] $from $to]
    set steps {}
    set currents {}
    set supplies {}
    foreach time $times current [dict get $data output] supply [dict get $data vdda] {
      if {$time < $from} continue
      lappend steps [expr {$time * 1e6}]
      lappend currents [expr {($current - $output_mean) * 1e6}]
      lappend supplies [expr {($supply - $supply_mean) * 1e3}]
    }
    write_columns [file join $work ripple_$index.dat] $steps $currents $supplies
    lappend titles "$where, [format %.2f [lindex $entry 2]] uA"
    incr index
  }

  draw ripple $plots::size [string map [list WORK $work SCHEMATIC [lindex $titles 0] EXTRACTED [lindex $titles 1]] {
    set xrange [2:6]
    set xlabel 'Time (us)'
    set ylabel 'IOUT less its mean (uA)'
    set y2label 'VDDA less its mean (mV)'
    set yrange [-2:2]
    set y2range [-100:100]
    set ytics nomirror
    set y2tics
    set key bottom center horizontal opaque
    plot 'WORK/ripple_0.dat' using 1:3 axes x1y2 with lines dt 2 lc rgb '#888888' title 'VDDA', \
         'WORK/ripple_0.dat' using 1:2 with lines lc rgb '#1f77b4' title 'whole circuit, schematic array, SCHEMATIC', \
         'WORK/ripple_1.dat' using 1:2 with lines lc rgb '#d62728' title 'extracted array with bias, EXTRACTED'
  }]
  return [list $schematic $extracted]
}

# TABLE FIGURES
# Figures that a post script prints as "name = value", one a line
proc plots::read_post {path} {
  if {![file readable $path]} {error "no post log $path"}
  set channel [open $path]
  set text [string trim [read $channel]]
  close $channel
  set figures [dict create]
  foreach line [split $text "\n"] {
    if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
      error "unparsed line in $path: $line"
    }
    dict set figures $name $value
  }
  if {[dict size $figures] == 0} {error "no figures in $path"}
  return $figures
}

# A figure that sign-off records in a run's report, such as idac8_array.area_um2
proc plots::report_figure {path name} {
  if {![file readable $path]} {error "no report $path"}
  set channel [open $path]
  set text [read $channel]
  close $channel
  set pattern "\"[string map {. \\.} $name]\": (\[-+0-9.eE\]+)"
  if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
    error "no figure $name in $path"
  }
  return $value
}

# Least, tt and greatest of every row, as the characteristics table quotes them
proc plots::row_summary {values} {
  set lines {}
  set rows {}
  foreach entry $values {
    if {[lindex $entry 0] ni $rows} {lappend rows [lindex $entry 0]}
  }
  foreach row $rows {
    set entries [lsort -real -index 2 [entries $values $row]]
    set least [lindex $entries 0]
    set greatest [lindex $entries end]
    set typical {}
    foreach entry $entries {
      if {[dict get [place [lindex $entry 1]] corner] eq "tt"} {lappend typical [lindex $entry 2]}
    }
    set typical [expr {[llength $typical] == 0 ? "none" : [llength $typical] == 1 ? $typical : "[lindex $typical 0] to [lindex $typical end]"}]
    lappend lines [format "%s: least %g at %s, tt %s, greatest %g at %s (%s, %s)" $row \
      [lindex $least 2] [lindex $least 1] $typical [lindex $greatest 2] [lindex $greatest 1] [lindex $greatest 3] [lindex $greatest 4]]
  }
  return $lines
}

# Bench outputs that no row judges, at every corner
proc plots::post_summary {run bench names} {
  variable corners
  set lines {}
  foreach name $names {
    set readings {}
    foreach corner $corners {
      lappend readings "$corner [dict get [read_post [file join $run spec $bench $corner post.log]] $name]"
    }
    lappend lines "$bench.$name: [join $readings {, }]"
  }
  return $lines
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/idac8"}]
  set array_run [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join [file dirname $run] idac8_array]}]
  file mkdir [file join $plots::root build plots]

  set values [plots::read_values [file join $run spec values.csv]]
  set array_values [plots::read_values [file join $array_run spec values.csv]]

  dict for {figure groups} [plots::linearity_plot $run $values] {
    dict for {group worst} $groups {
      puts [format "linearity: largest %s of a mismatch sample, %s, %.4f LSB at %s" [string toupper $figure] $group [lindex $worst 1] [lindex $worst 0]]
    }
  }
  foreach {corner least greatest count} [plots::full_scale_plot $run $values $array_values] {
    puts [format "full scale: %s, %d mismatch samples at 0.9 V, %.1f to %.1f uA" $corner $count $least $greatest]
  }
  foreach entry [plots::step_plot $run $values] {
    puts "step: [lindex $entry 0] [lindex $entry 1], [lindex $entry 2] [lindex $entry 3]"
  }
  foreach entry [plots::ripple_plot $run $array_run $values $array_values] {
    puts "ripple: [lindex $entry 0] [lindex $entry 1], [lindex $entry 2] uA"
  }

  puts "\nRows of $run"
  foreach line [plots::row_summary $values] {puts $line}
  puts "\nRows of $array_run"
  foreach line [plots::row_summary $array_values] {puts $line}
  puts "\nBench outputs"
  foreach line [plots::post_summary $run settling settle_fall_ns] {puts $line}
  foreach line [plots::post_summary $run itest selected_shift_lsb] {puts $line}
  puts "idac8_array.area_um2: [plots::report_figure [file join $array_run report.json] idac8_array.area_um2]"
}
