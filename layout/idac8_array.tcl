units microns
drc off
snap internal

set out_dir build/layout

# PITCHES
set unit_width 14.2
set unit_height 21.2
set columns 18
set rows 18
set track_base 17.4
set track_pitch 0.8
set switch_width 21.5
set channel_pitch 1.2

# DRAWING HELPERS
# Cuts wait until the cell's metal is down, because metal painted over a cut erases it.
set cuts {}
proc rect {layer x1 y1 x2 y2} {
  global cuts
  if {$layer in {nsc psc mcon via1 via2 via3 via4}} {
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
    return
  }
  box values $x1 $y1 $x2 $y2
  paint $layer
}

proc paint_cuts {} {
  global cuts
  foreach cut $cuts {
    lassign $cut layer x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    paint $layer
  }
  set cuts {}
}

proc square {layer x y size} {
  set h [expr {$size / 2.0}]
  rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Contacts with their metal pads, centred on x y
set pads {
  via1 {m1 0.5 m2 0.5 via1 0.26}
  via2 {m2 0.5 m3 0.5 via2 0.28}
  via3 {m3 0.6 m4 0.6 via3 0.32}
  via4 {m4 1.7 m5 1.7 via4 1.18}
}

proc stack {x y args} {
  global pads
  foreach kind $args {
    lassign [dict get $pads $kind] lower lower_size upper upper_size cut cut_size
    square $lower $x $y $lower_size
    square $upper $x $y $upper_size
    square $cut $x $y $cut_size
  }
}

proc via {kind x y} {stack $x $y $kind}

proc label_port {name layer x1 y1 x2 y2} {
  box values $x1 $y1 $x2 $y2
  label $name c $layer
  port make
}

# A tap diffusion strip with contacts down its middle, tied up to metal 1
proc tap {type x1 y1 x2 y2} {
  if {$type eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
  rect $diff $x1 $y1 $x2 $y2
  set xc [expr {($x1 + $x2) / 2.0}]
  set yc [expr {($y1 + $y2) / 2.0}]
  if {$x2 - $x1 >= $y2 - $y1} {
    rect $cont [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    rect m1 [expr {$x1 + 0.1}] [expr {$yc - 0.145}] [expr {$x2 - 0.1}] [expr {$yc + 0.145}]
  } else {
    rect $cont [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    rect li [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
    rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    rect m1 [expr {$xc - 0.145}] [expr {$y1 + 0.1}] [expr {$xc + 0.145}] [expr {$y2 - 0.1}]
  }
}

# DEVICE CELLS
# Each generator runs once in a scratch cell, and the cells below place its layout by its origin.
# With the bottom gate contacts left out, the diffusion sits 0.18 um below the origin.
load scratch -force
proc device {args} {
  box values 0 0 0 0
  magic::gencell {*}$args
  select cell [lindex $args 1]
  set def [instance list celldef]
  delete
  return $def
}
set source_def [device sky130::sky130_fd_pr__pfet_01v8_lvt mp w 10 l 1.6 nf 2 guard 0 botc 0]
set cascode_def [device sky130::sky130_fd_pr__pfet_01v8_lvt mc w 6 l 0.5 nf 2 guard 0 botc 0]
set switch_def [device sky130::sky130_fd_pr__pfet_01v8_lvt sw w 5 l 0.35 nf 8 guard 0 botc 0]
set switch_binary_def [device sky130::sky130_fd_pr__pfet_01v8_lvt sb w 5 l 0.35 nf 4 guard 0 botc 0]
set switch_test_def [device sky130::sky130_fd_pr__pfet_01v8_lvt st w 5 l 0.35 nf 4 guard 0 botc 0]

proc place {def x y} {
  box values $x [expr {$y + 0.18}] $x [expr {$y + 0.18}]
  getcell $def child 0 0
}

# UNIT CELL
# The resistor snakes in four legs (extracted length 49.5 um), both heads at the bottom. A dummy
# ties every terminal of every device to VDDA, so it carries no current and LVS drops it.
proc unit_cell {name dummy} {
  global unit_width unit_height source_def cascode_def
  load $name -force
  rect nwell 0 0 $unit_width $unit_height
  box values 1.6 1.0 1.6 1.0
  magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 r1 w 0.35 l 13.32 nx 4 snake 1 guard 0
  place $source_def 8.0 8.0
  place $cascode_def 11.8 6.0

  # VDDA: well tap, resistor top, column up to the straps
  tap n 0.2 0.2 0.8 0.8
  rect mcon 1.69 1.2 1.86 2.96
  rect m1 1.6 1.1 1.95 3.06
  set column_top [expr {$dummy ? 13.7 : 12.3}]
  rect m1 0.2 0.2 1.0 $column_top
  rect m1 0.2 1.3 [expr {$dummy ? 4.44 : 1.95}] 1.8
  stack 0.6 12.0 via1 via2 via3
  rect m4 0 9.0 $unit_width 14.0
  rect m5 0 0 2.2 $unit_height
  via via4 1.2 10.5

  # SOURCE: resistor bottom to both outer fingers of the source device
  rect mcon 4.18 1.2 4.35 2.96
  rect m1 4.09 1.1 4.44 3.06
  rect m1 4.09 2.2 10.005 2.5
  rect m1 5.995 2.2 6.225 3.0
  rect m1 9.775 2.2 10.005 3.0

  # DRAIN: source device's middle finger to the cascode's outer fingers
  foreach x {8.0 11.01 12.59} {
    rect m1 [expr {$x - 0.16}] 5.75 [expr {$x + 0.16}] 6.35
    square via1 $x 6.05 0.26
  }
  rect m2 7.75 5.8 12.75 6.3

  # OUT: cascode's middle finger, the smaller drain, to the bar that meets the segment tracks
  rect m1 11.685 2.2 11.915 3.0
  rect m1 11.685 2.2 13.6 2.5
  rect m1 13.2 2.2 13.6 [expr {$dummy ? 11.75 : 20.8}]

  # TRACK SHIELD
  # Local interconnect on VSS under the segment tracks and the top of the output bar takes
  # their capacitance off the well. It stops short of the VBP line, which must follow VDDA.
  rect li 0 17.0 $unit_width 21.0
  rect li 13.05 14.1 13.75 17.0

  # GATES
  rect m1 6.275 13.205 9.725 13.435
  rect m1 11.175 9.205 12.425 9.435
  rect m3 0 9.2 $unit_width 9.8
  rect m3 0 13.2 $unit_width 13.8
  if {$dummy} {
    rect m1 0.2 13.205 9.725 13.7
    via via1 11.8 9.5
    rect m2 0.35 9.25 12.05 9.75
    via via1 0.6 9.5
    via via1 13.4 11.5
    rect m2 0.35 11.25 13.6 11.75
    via via1 0.6 6.05
    rect m2 0.35 5.8 7.75 6.3
  } else {
    stack 8.0 13.5 via1 via2
    stack 11.8 9.5 via1 via2
  }
  paint_cuts
}

# SWITCH CELLS
# The sources and the well join on SEGMENT along the bottom. The out and dump drains have their
# own metal 2 bars running right to their buses, and each gate its own metal 2 line to the left
# edge. The test drain's bar runs left to the second test switch, in the ITEST well.
proc switch_cell {name binary} {
  global switch_width switch_def switch_binary_def switch_test_def
  load $name -force
  rect nwell 1.0 1.0 [expr {$switch_width - 1.0}] 16.0
  tap n 1.8 6.0 2.4 11.0
  rect m1 1.955 5.2 2.245 6.1
  tap n 19.9 6.0 20.3 11.0
  rect m1 19.955 5.2 20.245 6.1
  if {$binary} {
    set devices [list out $switch_binary_def 6.0 4 dump $switch_binary_def 11.0 4]
  } else {
    set devices [list out $switch_def 6.0 8 dump $switch_def 13.0 8 test $switch_test_def 17.85 4]
  }
  set drain_y {out 7.0 dump 8.5 test 10.0}
  set gate_y {out 11.5 dump 13.0 test 14.5}
  foreach {role def x fingers} $devices {
    place $def $x 8.5
    for {set strip 0} {$strip <= $fingers} {incr strip} {
      set sx [expr {$x + ($strip - $fingers / 2.0) * 0.64}]
      if {$strip % 2 == 0} {
        rect m1 [expr {$sx - 0.115}] 5.2 [expr {$sx + 0.115}] 6.0
      } else {
        set dy [dict get $drain_y $role]
        rect m1 [expr {$sx - 0.16}] [expr {$dy - 0.3}] [expr {$sx + 0.16}] [expr {$dy + 0.3}]
        square via1 $sx $dy 0.26
        if {$strip == 1} {set first $sx}
        set last $sx
      }
    }
    set dy [dict get $drain_y $role]
    if {$role eq "test"} {
      rect m2 0 [expr {$dy - 0.25}] [expr {$last + 0.25}] [expr {$dy + 0.25}]
    } else {
      rect m2 [expr {$first - 0.25}] [expr {$dy - 0.25}] $switch_width [expr {$dy + 0.25}]
    }

    set half [expr {$fingers * 0.32 - 0.05}]
    rect m1 [expr {$x - $half}] 11.205 [expr {$x + $half}] 11.435
    via via1 $x 11.5
    set gy [dict get $gate_y $role]
    rect m2 [expr {$x - 0.25}] 11.25 [expr {$x + 0.25}] [expr {$gy + 0.2}]
    rect m2 0 [expr {$gy - 0.2}] [expr {$x + 0.25}] [expr {$gy + 0.2}]
  }
  rect m1 1.955 5.2 $switch_width 5.5
  paint_cuts
}

unit_cell idac8_unit_cell 0
unit_cell idac8_dummy_cell 1
switch_cell idac8_switch_cell 0
switch_cell idac8_switch_binary_cell 1

# FLOOR PLAN
# Left to right: ITEST column, switch row, IOUT and DUMP buses, segment channel, array, VBC and
# VBP trunks. Switch slots share the rows' pitch, one slot for each segment.
set origin_y 8.0
set gate_edge -11.5
set test_well {-9.5 -2.0}
set test_trunk_x -8.7
set test_x -5.0
set bus_x {IOUT 23.5 DUMP 26.5}
set channel_x 32.0
set array_x 60.0
set array_right [expr {$array_x + $columns * $unit_width}]
set array_top [expr {$origin_y + $rows * $unit_height}]
set switch_top [expr {$origin_y + 19 * $unit_height}]
set vbc_x [expr {$array_right + 9.0}]
set vbp_x [expr {$array_right + 11.0}]
set ring_left {55.0 58.4}
set ring_right [list [expr {$array_right + 13.5}] [expr {$array_right + 17.5}]]

# SEGMENT PLACEMENT
# Active rows and columns count 0 to 15 inside the dummy ring. Unary segments come in pairs on
# the rows a and 15 - a. The even one takes the left half of row a and the right half of 15 - a,
# and the odd one the other halves. The thermometer order alternates inner and outer row pairs.
# The binary segments take the right half of row 7 and the left half of row 8, point-mirrored.
set pair_rows {6 0 5 1 4 2 3}
set segments {}
for {set s 0} {$s < 15} {incr s} {lappend segments U$s}
for {set s 0} {$s < 4} {incr s} {lappend segments B$s}

proc assign {row column segment track} {
  global slot
  set slot($row,$column) [list $segment $track]
}

for {set pair 0} {$pair < 7} {incr pair} {
  set a [lindex $pair_rows $pair]
  set even U[expr {2 * $pair}]
  set odd U[expr {2 * $pair + 1}]
  for {set c 0} {$c < 8} {incr c} {
    assign $a $c $even 0
    assign $a [expr {$c + 8}] $odd 1
    assign [expr {15 - $a}] [expr {$c + 8}] $even 1
    assign [expr {15 - $a}] $c $odd 0
  }
}
set binary_order {B0 B3 B2 B3 B1 B3 B2 B3}
for {set m 0} {$m < 8} {incr m} {
  assign 7 $m U14 0
  assign 8 [expr {$m + 8}] U14 0
  set segment [lindex $binary_order $m]
  set track [expr {[string index $segment 1] + 1}]
  assign 7 [expr {8 + $m}] $segment $track
  if {$m > 0} {assign 8 [expr {7 - $m}] $segment $track}
}

proc channel {segment} {
  global channel_x channel_pitch segments
  return [expr {$channel_x + [lsearch $segments $segment] * $channel_pitch}]
}

# TOP CELL
load idac8_array -force
for {set r 0} {$r < $rows} {incr r} {
  for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$array_x + $c * $unit_width}]
    set y [expr {$origin_y + $r * $unit_height}]
    box values $x $y $x $y
    if {[info exists slot([expr {$r - 1}],[expr {$c - 1}])]} {
      getcell idac8_unit_cell child 0 0
    } else {
      getcell idac8_dummy_cell child 0 0
    }
  }
}

# SEGMENT WIRES
# Every segment has a track on each of its two rows and a channel line the full height, each
# track runs the same length from its channel line, and every switch's stub runs across the
# whole channel, so all nineteen wires are equal.
set track_length [expr {$array_x + 16 * $unit_width + 13.9 - $channel_x}]
set used {}
foreach key [array names slot] {
  lassign [split $key ,] a c
  lassign $slot($key) segment track
  set y [expr {$origin_y + ($a + 1) * $unit_height + $track_base + $track * $track_pitch}]
  square via1 [expr {$array_x + ($c + 1) * $unit_width + 13.4}] $y 0.26
  if {"$a,$segment" ni $used} {
    lappend used "$a,$segment"
    set x [channel $segment]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + $track_length}] [expr {$y + 0.2}]
    via via2 $x $y
  }
}
foreach segment $segments {
  set x [channel $segment]
  rect m3 [expr {$x - 0.25}] $origin_y [expr {$x + 0.25}] $switch_top
}

# TEST COLUMN
# Every unary segment's second test switch stands in one n-well on ITEST, so that no drain on
# ITEST sits in a segment's well. An n-tap runs down the column under the ITEST trunk.
proc test_switch {y} {
  global switch_test_def test_x test_trunk_x
  place $switch_test_def $test_x [expr {$y + 8.5}]
  for {set strip 0} {$strip <= 4} {incr strip} {
    set sx [expr {$test_x + ($strip - 2) * 0.64}]
    if {$strip % 2 == 0} {
      rect m1 [expr {$sx - 0.115}] [expr {$y + 5.2}] [expr {$sx + 0.115}] [expr {$y + 6.0}]
    } else {
      rect m1 [expr {$sx - 0.16}] [expr {$y + 9.7}] [expr {$sx + 0.16}] [expr {$y + 10.3}]
      square via1 $sx [expr {$y + 10.0}] 0.26
    }
  }

  # ITEST under the sources, the inner node over to the first switch's drain bar
  rect m1 [expr {$test_trunk_x - 0.145}] [expr {$y + 5.2}] [expr {$test_x + 1.395}] [expr {$y + 5.5}]
  stack $test_trunk_x [expr {$y + 5.35}] via1 via2
  rect m2 [expr {$test_x - 0.89}] [expr {$y + 9.75}] 0 [expr {$y + 10.25}]

  # Gate up on metal 1 to the test gate line, clear of the out and dump lines
  rect m1 [expr {$test_x - 1.23}] [expr {$y + 11.205}] [expr {$test_x + 1.23}] [expr {$y + 11.435}]
  rect m1 [expr {$test_x - 0.115}] [expr {$y + 11.205}] [expr {$test_x + 0.115}] [expr {$y + 14.5}]
  via via1 $test_x [expr {$y + 14.5}]
}

set unary_top [expr {$origin_y + 14 * $unit_height + 16.0}]
rect nwell [lindex $test_well 0] [expr {$origin_y + 1.0}] [lindex $test_well 1] $unary_top
tap n [expr {$test_trunk_x - 0.3}] [expr {$origin_y + 1.5}] [expr {$test_trunk_x + 0.3}] [expr {$unary_top - 0.5}]
rect m3 [expr {$test_trunk_x - 1.0}] $origin_y [expr {$test_trunk_x + 1.0}] $switch_top
label_port ITEST m3 [expr {$test_trunk_x - 1.0}] [expr {$switch_top - 2.0}] [expr {$test_trunk_x + 1.0}] $switch_top

# SWITCH ROW
dict for {bus x} $bus_x {
  rect m3 [expr {$x - 1.0}] $origin_y [expr {$x + 1.0}] $switch_top
  label_port $bus m3 [expr {$x - 1.0}] [expr {$switch_top - 2.0}] [expr {$x + 1.0}] $switch_top
}
set index 0
foreach segment $segments {
  set y [expr {$origin_y + $index * $unit_height}]
  set n [string range $segment 1 end]
  box values 0 $y 0 $y
  if {[string index $segment 0] eq "U"} {
    getcell idac8_switch_cell child 0 0
    set gates {out 11.5 dump 13.0 test 14.5}
    set suffix u$n
    test_switch $y
  } else {
    getcell idac8_switch_binary_cell child 0 0
    set gates {out 11.5 dump 13.0}
    set suffix b$n
  }
  foreach {bus drain_y} {IOUT 7.0 DUMP 8.5} {
    set bx [dict get $bus_x $bus]
    rect m2 $switch_width [expr {$y + $drain_y - 0.25}] [expr {$bx + 0.25}] [expr {$y + $drain_y + 0.25}]
    via via2 $bx [expr {$y + $drain_y}]
  }
  dict for {role gate_y} $gates {
    rect m2 $gate_edge [expr {$y + $gate_y - 0.2}] 0 [expr {$y + $gate_y + 0.2}]
    label_port gate_${role}_$suffix m2 $gate_edge [expr {$y + $gate_y - 0.2}] [expr {$gate_edge + 0.4}] [expr {$y + $gate_y + 0.2}]
  }
  set x [channel $segment]
  rect m1 $switch_width [expr {$y + 5.2}] [channel B3] [expr {$y + 5.5}]
  stack $x [expr {$y + 5.35}] via1 via2
  incr index
}

# BIAS TRUNKS
# VBC drops to metal 2 so that VBP's lines on metal 3 can cross it. The array's n-well reaches
# out under both trunks and the ring, so their capacitance goes to VDDA, not the substrate.
rect nwell $array_right $origin_y [lindex $ring_right 1] $array_top
rect m2 [expr {$vbc_x - 0.5}] $origin_y [expr {$vbc_x + 0.5}] $array_top
rect m3 [expr {$vbp_x - 0.5}] $origin_y [expr {$vbp_x + 0.5}] $array_top
for {set r 0} {$r < $rows} {incr r} {
  set y [expr {$origin_y + $r * $unit_height}]
  rect m3 $array_right [expr {$y + 9.2}] [expr {$vbc_x + 0.25}] [expr {$y + 9.8}]
  via via2 $vbc_x [expr {$y + 9.5}]
  rect m3 $array_right [expr {$y + 13.2}] [expr {$vbp_x + 0.5}] [expr {$y + 13.8}]
}
label_port VBC m2 [expr {$vbc_x - 0.5}] [expr {$array_top - 2.0}] [expr {$vbc_x + 0.5}] $array_top
label_port VBP m3 [expr {$vbp_x - 0.5}] [expr {$array_top - 2.0}] [expr {$vbp_x + 0.5}] $array_top

# VDDA RING
# Every metal 4 strap is fed at both ends from the ring's sides, every metal 5 strap from its top
# and bottom.
set bottom [expr {$origin_y - 4.0}]
set top [expr {$array_top + 4.0}]
foreach side [list $ring_left $ring_right] {
  lassign $side x1 x2
  rect m4 $x1 $bottom $x2 $top
  rect m5 $x1 $bottom $x2 $top
}
rect m5 [lindex $ring_left 0] $bottom [lindex $ring_right 1] $origin_y
rect m5 [lindex $ring_left 0] $array_top [lindex $ring_right 1] $top
for {set r 0} {$r < $rows} {incr r} {
  set y [expr {$origin_y + $r * $unit_height}]
  rect m4 [lindex $ring_left 0] [expr {$y + 9.0}] $array_x [expr {$y + 14.0}]
  rect m4 $array_right [expr {$y + 9.0}] [lindex $ring_right 1] [expr {$y + 14.0}]
  foreach side [list $ring_left $ring_right] {
    via via4 [expr {([lindex $side 0] + [lindex $side 1]) / 2.0}] [expr {$y + 11.5}]
  }
}
set middle [expr {($origin_y + $array_top) / 2.0}]
lassign $ring_right x1 x2
label_port VDDA m5 $x1 [expr {$middle - 2.0}] $x2 [expr {$middle + 2.0}]

# SUBSTRATE RING
set left -14.0
set right [expr {[lindex $ring_right 1] + 2.0}]
set low [expr {$bottom - 3.0}]
set high [expr {$switch_top + 3.0}]
tap p $left $low $right [expr {$low + 0.6}]
tap p $left [expr {$high - 0.6}] $right $high
tap p $left $low [expr {$left + 0.6}] $high
tap p [expr {$right - 0.6}] $low $right $high
label_port VSS m1 $left $low [expr {$left + 0.6}] [expr {$low + 0.6}]

# TRACK SHIELDS TO THE RING
for {set r 0} {$r < $rows} {incr r} {
  set y [expr {$origin_y + $r * $unit_height}]
  rect li $array_right [expr {$y + 17.0}] [expr {$right - 0.2}] [expr {$y + 21.0}]
}

# OUTPUT
paint_cuts
file mkdir $out_dir
select top cell
gds write $out_dir/idac8_array.gds
quit -noprompt
