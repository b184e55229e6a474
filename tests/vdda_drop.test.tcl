source [file join $root benches vdda_drop_network.tcl]

proc write_case {name text} {
  global root
  set folder [file join $root build tests vdda_drop]
  file mkdir $folder
  set path [file join $folder $name]
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
  return $path
}

set case_network [file join $root tests cases vdda_network.spice]

# NETWORK
case vdda_network_reads {
  set network [vdda::read_network $case_network]
  expr {[llength [dict get $network resistors]] == 3 && [dict get $network tops] eq {VDDA.t1 VDDA.t2}}
}

fails vdda_network_missing {vdda::read_network [file join $root tests cases nofile.spice]} "no extracted network*"
fails vdda_network_no_port {
  vdda::read_network [write_case no_port.spice "R1 VDDA.n1 VDDA.t1 2.0\n"]
} "*port is not in the network*"
fails vdda_network_garbled {
  vdda::read_network [write_case garbled.spice "R1 VDDA VDDA.t1 two\n"]
} "*has no value*"

# SOLVE
# A 1 Ohm feed carries 2 mA, the shared 1 Ohm 2 mA, then 1 mA through 2 Ohm and 0.5 Ohm.
case vdda_drop_solved {
  set network [vdda::read_network $case_network]
  set deck [write_case pair.sp [vdda::deck $network 1.8 1.0 1m]]
  set result [vdda::drop [exec ngspice -b $deck 2>@1] [dict get $network tops]]
  expr {[near [dict get $result drop] 6e-3 1e-6] && [near [dict get $result spread] 1.5e-3 1e-6]}
}

# WORST
foreach {first second} {1.790 1.795 1.795 1.790} {
  case vdda_drop_worst_$first {
    set output "v(pad) = 1.800000e+00\nv(vdda_t1) = $first\nv(vdda_t2) = $second\n"
    set result [vdda::drop $output {VDDA.t1 VDDA.t2}]
    expr {[near [dict get $result drop] 0.010 1e-9] && [near [dict get $result spread] 0.005 1e-9]}
  }
}

fails vdda_drop_missing_top {
  vdda::drop "v(pad) = 1.8\nv(vdda_t1) = 1.79\n" {VDDA.t1 VDDA.t2}
} "no voltage for resistor top VDDA.t2"
fails vdda_drop_no_pad {vdda::drop "v(vdda_t1) = 1.79\n" {VDDA.t1}} "no pad voltage*"
fails vdda_drop_garbled {vdda::drop "v(pad) = 1.8\nv(vdda_t1) = nan\n" {VDDA.t1}} "not a number*"

# UNITS
case vdda_units_counted {expr {[vdda::count_units [file join $root tests cases vdda_units.spice]] == 2}}
fails vdda_units_missing {vdda::count_units [file join $root tests cases nofile.spice]} "no extracted netlist*"
