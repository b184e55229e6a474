source [file join [file dirname [info script]] vdda_drop_network.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/vdda_drop"}]
file mkdir $folder
set gds [file normalize build/layout/idac8_array.gds]
if {![file readable $gds]} {error "no layout $gds; run make layout"}

# FEED
# The top level is not drawn yet. The pad is taken 100 um from the array's VDDA port on a
# 20 um met5 strap (5 squares of 29 mOhm), and the reference cell taps the pad itself, so the
# whole feed drop counts against the units.
set feed_ohm [expr {5 * 0.029}]
set unit_current 5u
set units 255

# EXTRACTION
set network_path [file join $folder vdda_network.spice]
file delete $network_path
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set script [file normalize benches/vdda_drop_extract.tcl]
exec env HOME=[file normalize $folder] VDDA_GDS=$gds VDDA_NETWORK=vdda_network.spice \
  sh -c "cd [file normalize $folder] && magic -dnull -noconsole -rcfile $magicrc $script > magic.log 2>&1 < /dev/null"
set network [vdda::read_network $network_path]
set tops [dict get $network tops]
if {[llength $tops] != $units} {error "found [llength $tops] unit resistor tops, expected $units"}
set netlist [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : "build/extracted/idac8_array.spice"}]
set extracted [vdda::count_units $netlist]
if {$extracted != $units} {error "the extracted circuit has $extracted unit resistors, expected $units"}

# SOLVE
set deck [file join $folder vdda_drop.sp]
set channel [open $deck w]
puts -nonewline $channel [vdda::deck $network 1.8 $feed_ohm $unit_current]
close $channel
set output [exec ngspice -b $deck 2>@1]
set result [vdda::drop $output $tops]

puts "vdda_drop_mv = [format %.4f [expr {1e3 * [dict get $result drop]}]]"
puts "vdda_spread_mv = [format %.4f [expr {1e3 * [dict get $result spread]}]]"
