# IDAC8 drawn array

The unit array and its switches are drawn by one Magic script, `layout/idac8_array.tcl`, which places and wires a regular pattern of three cells: the unit, its dummy, and the switch cells. `make layout` writes `build/layout/idac8_array.gds` and the LVS schematic `build/layout/idac8_array.spice` (the array netlist with its three leaf cells). The array is judged on its own in `signoff/idac8_array.toml`.

![The drawn array](idac8_array.png)

## Floor plan

From left to right the block holds a column of n-well on ITEST, the switch row, the IOUT and DUMP buses on met3, a channel of nineteen met3 segment lines, the left side of the VDDA ring, the array of 18 by 18 unit slots, the VBC and VBP trunks, and the right side of the VDDA ring. A p-tap ring on VSS runs around everything.

| Item | Size |
|---|---|
| unit pitch | 14.2 by 21.2 um |
| array, dummy ring included | 255.6 by 381.6 um |
| switch slots | 19, at the row pitch, 21.5 um wide |
| block area (signoff's `idac8_array.area_um2`, sign-off run of commit e9ab819) | 144,299 um2 |

The switch row stands along the left edge, so the segment wires run along the rows straight into it. Each switch slot has its own n-well on the segment node, with an n-tap at each end so that no p-diffusion is more than 15 um from a tap (LU.3). The slot holds the out and dump switches (40/0.35, nf = 8) and the first test switch (20/0.35, nf = 4).

Each unary segment's test path is two 20/0.35 switches back to back, joined drain to drain, so that it blocks whichever of ITEST and the segment node is higher. The second switch of every segment stands in one n-well column on ITEST, left of the switch row, with an n-tap along its whole height under the ITEST trunk (met3). The first switch's drain bar (met2) runs left across the slot to the second switch's drains, and the second switch's gate rises on met1 to the slot's test gate line. Every gate line runs on met2 to the block's left edge, past the column.

## Unit cell

- The resistor is the kit's res_high_po_0p35 generator snaked in four legs (`l 13.32 nx 4 snake 1`), one continuous poly body that Magic extracts as a single device of l = 49.51 um against the schematic's 49.5 um. Both heads sit at the bottom, and the whole body lies over the n-well, which is its VDDA body terminal.
- MP (two 10/1.6 fingers) and MC (two 6/0.5 fingers) come from the pfet_01v8_lvt generator with their gates contacted at the top only, which leaves the bottom free for the source and output bars. Each drain is the middle finger, the smaller diffusion that the schematic's AD and PD assume, so the output node carries one finger's junction, not two.
- Every unit has its own n-tap, tied to VDDA with the resistor top.
- A dummy holds the same devices with every terminal on VDDA, so it carries no current. LVS drops it as a shorted device, and it stays in the extracted netlist.

| Layer | Use in a row |
|---|---|
| li | VSS shield under the track band and the top of each output bar |
| met1 | device wiring, the output bar that rises to the track band |
| met2 | segment tracks, five positions at 0.8 um pitch above the devices |
| met3 | VBP and VBC lines along the row |
| met4 | VDDA strap 5 um wide over the VBP and VBC lines |
| met5 | VDDA strap 2.2 um wide in every column |

## Segment placement

Active rows and columns are counted 0 to 15 from the bottom left, inside the dummy ring. A unary segment takes the left half of one row and the right half of the row mirrored about the centre, so its centroid sits at the centre. The thermometer order alternates inner and outer row pairs.

| Rows | Left half of the lower row, right half of the upper | Right half of the lower row, left half of the upper |
|---|---|---|
| 6 and 9 | U0 | U1 |
| 0 and 15 | U2 | U3 |
| 5 and 10 | U4 | U5 |
| 1 and 14 | U6 | U7 |
| 4 and 11 | U8 | U9 |
| 2 and 13 | U10 | U11 |
| 3 and 12 | U12 | U13 |
| 7 and 8 | U14 | binary |

The binary units stand in point-mirrored pairs, (row 7, column 8 + m) with (row 8, column 7 - m). Going out from the centre the pairs hold B0 (with the one inner dummy), B3, B2, B3, B1, B3, B2 and B3.

## Wiring

- Each unit's output bar meets its segment's track through a via. Every segment has a track on each of its two rows, 269.1 um long from its channel line, a channel line the full 402.8 um height, and a stub from its switch across the whole channel, so all nineteen segment wires have the same length.
- VBP and VBC run on met3 along every row, directly under the row's met4 VDDA strap, and are fed from trunks at the right edge. VBC's trunk is on met2, so VBP's lines cross it. Both trunks lie under the right side of the VDDA ring, over the array's n-well, which reaches out under them.
- VDDA is a mesh of the met4 row straps and the met5 column straps. Every met4 strap ends on both sides of the ring through via4, and every met5 strap ends on the ring's top and bottom bars. The VDDA pin is on the right side of the ring at mid-height.

## Ports

| Port | Layer | Place |
|---|---|---|
| VDDA | met5 | right side of the ring, mid-height |
| VSS | met1 | p-tap ring, bottom left corner |
| VBP | met3 | top of the VBP trunk |
| VBC | met2 | top of the VBC trunk |
| IOUT, DUMP | met3 | top of each bus |
| ITEST | met3 | top of the trunk over the ITEST column |
| gate_out, gate_dump, gate_test (53) | met2 | left edge of the block, at each switch slot |

## Results

Every figure below comes from `signoff run signoff/idac8_array.toml` of commit e9ab819, on the extracted array (capacitance only), which ended in SIGNOFF PASS.

| Check | Result |
|---|---|
| drc (kit KLayout deck and Magic full rules) | no errors |
| lvs | match, the 69 dummies dropped |
| pex | passed |
| layout fault (binary order) | caught by lvs |

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| array_full_scale, IOUT 0.3 V | 1236.75 to 1313.25 uA | 1276.2 | 1272.9 | 1274.6 | 1280.6 |
| array_full_scale, IOUT 0.9 V | 1236.75 to 1313.25 uA | 1274.4 | 1271.3 | 1272.4 | 1278.7 |
| vdda_drop | at most 1 mV | 0.661 | | | |

The array bench solves the operating point at reltol 1e-5. At ss_cold a run at 1e-6 gave the same full scale to 0.1 uA (1272.9 and 1271.3 uA, `signoff sim` of commit 8cd6370, extracted).

## VDDA drop

The drop is read from the drawn metal. `benches/vdda_drop.tcl` reads the GDS into Magic, flattens it and runs Magic's resistance extraction, keeps every resistor between two pieces of the VDDA net (met1 to met5, vias and the n-well), and takes as a unit's resistor top the VDDA end of each resistor whose other end is off VDDA (255 of them, checked against the extracted netlist that signoff supplies). The top level is not drawn yet, so the pad is taken 100 um from the array's VDDA pin on a 20 um met5 strap (0.145 Ohm), and the reference cell in the bias block taps the pad itself, so the whole feed drop counts against the units. ngspice solves the network with every unit drawing 5 uA at its resistor top.

In the run of commit e9ab819 the worst drop from the pad to a resistor top is 0.661 mV, of which the feed takes 0.185 mV. The tops spread by 0.094 mV among themselves, so nearly all of the mesh's part is common to every unit. The row is `vdda_drop` in `signoff/idac8_array.toml`, a command bench that runs once, at tt.

## Coupling of the segment wires

The extracted netlist of the sign-off run of commit e9ab819 gives these wire capacitances to the nineteen segment nodes (the devices' own junction and overlap capacitances come on top, in the models).

| Between the segment nodes and | In all | One unary segment |
|---|---|---|
| VDDA | 582 fF | 34 fF |
| VBC | 151 fF | about 8 fF |
| VBP | 38 fF | about 2 fF |
| VSS | 1547 fF | about 81 fF |

Most of the VDDA part was the met2 tracks' fringe to the n-well below them, 995 fF in all before the li shields went in. At full scale, 582 fF carries about 0.18 uA of 1 MHz, 50 mV ripple into IOUT, in quadrature with VDDA. This adds to the capacitive share of the supply_ripple row, which the whole-circuit benches will show once they simulate this array.

The same netlist gives VBP 1045 fF to VDDA and 163 fF to VSS. Nearly all of the VSS part is the fringe along the edges of the 255 MP gates (0.64 fF each), which Magic assigns to the substrate even inside the n-well. It works against VBP's tracking of VDDA in the same way as the 20 fF to VSS in the top level's estimates, but eight times larger.

## Departures from the plan

- VBP and VBC run along the rows rather than across them, so that they never cross a segment track. They still cross every unit's output bar (met1 under met3), which gives the 38 fF and 150 fF above.
- The segment tracks cross under the met5 column straps and the left side of the ring, always at right angles, and each output bar runs 0.8 um beside the next unit's VDDA column on met1.
- The switch row is a column along the left edge, at the row pitch, so that the tracks reach it along the rows.
