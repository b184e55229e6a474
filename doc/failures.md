# Design failures

Each note gives what failed, its cause and the fix.

## Unit cell

- **Drain-side stack did not close.** With MP at 12/2.7 the kit gives a Vdsat of 0.20 to 0.22 V at 5 uA, not the 0.15 V the headroom table assumed, so at ss_hot with VDDA at 1.66 V and IOUT at 0.9 V the stack left about 60 mV in all. MP is now 20/1.6 (same 32 um2 of area, Vdsat 0.14 V) and MC 12/0.5 in two fingers (Vdsat 0.11 V), which leaves each about 60 mV beyond Vdsat there.

## Bias

- **Stacked reference units ran weak.** Two series MPs sharing a gate behaved 1.7 to 2.8 % weaker than one unit in the kit model, so every array unit carried 1.1 to 2.3 % more than IREF. The reference is now two exact unit copies in parallel, fed 10 uA by two copies of the reference sink, and the array lands within 0.3 % of 255 x IREF at every corner.
- **Mirror binned by total width.** A W = 8, nf = 2 reference sink copied IREF 7.7 % high, because the kit picks its model bin from the total width. Each sink copy is now its own 4/2 and 4/1 instance, which also gives each its own mismatch draw.
- **VBC too close to its sink.** A 60 kOhm level shift for the input cascode left VBC only 20 mV above its sink's compliance at ss_cold. The shift is now 53 kOhm, which also keeps the bottom devices 60 mV out of triode at ff_hot.
- **Self-biased cascode shorted the pin.** Biasing the input cascode from IREF made IREF and VCN one net. A 2 kOhm poly resistor now separates them.
- **VBP tracking.** The array's own ripple moves every MP source by the unit current times R, and that couples back onto VBP through about 29 pF of MP gate-source capacitance. Decoupling on VBP went up to 63 pF, the most that still lets VBP settle within 1 mV by 26 us at ss_cold.
- **Mirror mismatch.** With 4/2 bottom devices in the input mirror, the IREF copy spread 2.5 % (one sigma) over the ten tt mismatch samples of a linearity run at commit 803bb5a, and full scale ranged from 1205 to 1321 uA. The bottom devices are now 16/8 at the same W/L. In the sign-off run of commit 1a5e324 the copy spreads 0.5 to 0.6 % at every corner, and full scale over the tt samples runs from 1256 to 1289 uA (schematic).
- **VBP tracking at ss_hot.** With IOUT at 0.9 V, VBP's 1 MHz amplitude relative to VDDA reads 0.066 mV at ss_hot in the sign-off run of commit 1a5e324 (schematic), over the plan's 0.06 mV. The output ripple there is 1.10 uA, inside the specification's 1.25 uA. See the notes under Ripple for what followed.

## Switches

- **Switch drop.** A 20/0.35 switch dropped 45 to 56 mV in triode at 80 uA. The out and dump switches are 40/0.35, which drop 21 to 29 mV.
- **Driver leakage.** Logic at L = 0.15 leaked 190 nA per cell at ff_hot. Every driver device is at L = 0.3 (0.15 to 0.6 nA per cell).
- **Ripple through off gates.** An off switch holds its gate at VDDA, above its well (the segment node), so its accumulated gate capacitance couples supply ripple into the segment and on to IOUT. Antiphase dummy switches, first added to cancel gate kicks on the segment node, doubled that coupling, and full-scale ripple was 1.40 uA at tt. The dummies are gone and the test switch is 10/0.35, since it carries current only in test mode. Ripple is now 0.89 uA at tt. The segment node now takes larger kicks during a transition, which settling absorbs.
- **Test path open one way.** With IOUT at 0.3 V, code 255 and the first segment selected, the tester holding ITEST at 0.9 V through 1 kOhm lifts the pin to 0.98 V at ff_hot. Every unselected test switch (10/0.35) had its drain on ITEST and its well on its segment node near 0.3 V, and those forward-biased junctions passed about 0.53 uA into the segment nodes and on to IOUT. Both itest rows read 0.107 LSB against 0.1 LSB (sign-off sim of commit d9abe98 at ff_hot, schematic). Each unary test path is now two 20/0.35 switches back to back, joined drain to drain, the first with its well on the segment node and the second with its well on ITEST, so the pair blocks in both directions and has the on-resistance of the old single switch. In an off path the inner node settles where the first switch's drain junction carries only the second switch's subthreshold leakage, 0.15 nA over the fourteen unselected segments at ff_hot. The itest rows now read 0.00011 LSB (IOUT) and 0.00003 LSB (leakage) at ff_hot, and 0.00054 LSB and 0.0000008 LSB at tt (sign-off sims of commit db9b568, schematic), and at most 0.0034 LSB at ss_cold and ss_hot (sign-off sims of commit 9287811, schematic). Full-scale ripple at ss_hot with IOUT at 0.9 V reads 0.850 uA, against 0.848 uA with the single switch (sign-off sim of commit e9ab819 at ss_hot, schematic). The function testbench at ss_hot reads 0.070 LSB for test_read and 0.079 LSB for test_select, as before (sign-off sim of commit db9b568 at ss_hot, schematic).

## Holder

- **False operating point.** With nfet_01v8 2/2 mirror loads the mirror node sat near 0.7 V, the DUMP-side input device settled in triode, and DUMP sat at 0 V at ff_hot with IOUT at 0.3 V. The loads are now nfet_01v8_lvt 10/2, which keep the mirror node near 0.45 V.
- **Low first-stage gain.** At L = 0.5 um the input pair's drain-induced barrier lowering held the first stage to a gain of about 12, so the offset was 23 to 32 mV. The pair is now 60/1.
- **Boost device leakage.** An lvt boost PMOS leaked about 1 uA at ff_hot with 7 mV of VSG, which gave 27 mV of offset. The boost device is a standard pfet_01v8.
- **Sink in triode.** An nfet_01v8 40/0.5 sink entered triode at IOUT 0.3 V and 1.28 mA, with 165 mV of offset at tt. The sink is an nfet_01v8_lvt 150/0.15.
- **Tail headroom.** A tail in moderate inversion (16/2) kept only 28 mV at ss_cold with VDDA at 1.66 V and IOUT at 0.9 V. The tail and its diode are wider and run in weak inversion.
- **Boost oscillation.** With a 200/0.5 sink (about 0.7 pF of gate) the kick path relaxation-oscillated and pulled DUMP to 0.02 V. The smaller 0.15 um sink stopped it.
- **Late kick.** The kick path fired only after DUMP had risen about 0.15 V, because its rest current was far below the pull-up's. A 2.6 pF capacitor on DUMP slows the rise, and a larger kick capacitor and kick and boost devices act sooner.
- **Sink gate collapse.** On a rising code the OTA pulled the sink gate to about 0 V, and DUMP later overshot to 1.075 V. A follower with a replica bias now holds a floor under the gate.
- **DUMP overshoot at the slow corners.** On a 255 to 0 step the out switches let go in about 0.5 ns, 1.28 mA landed on DUMP at once, and DUMP peaked above VDDA less 0.7 V at ss_cold and ss_hot. The out switch's turn-off pull-up is now a weak 0.42/2 device, so the current moves to DUMP over a few nanoseconds and the holder follows. In the sign-off run of commit 1a5e324 (schematic) DUMP stays 49 mV below the limit at ss_hot and 50 mV at ss_cold.
- **Static current.** The tail's bias diode branch ran at 5 uA and the block drew 15.8 uA at ss_cold. The branch now runs at 2.5 uA at the same current density.

## Ripple

- **Off gates carried the supply ripple.** At full scale every dump and test switch is off with its gate at the driver's high level, which was VDDA, while its segment node stays at IOUT. Its gate capacitance put 0.35 uA in quadrature into IOUT, the largest single path of the 1.10 uA measured at ss_hot with IOUT at 0.9 V (path diagnostics on the sign-off sim of commit 1200640 at ss_hot, schematic). The drivers' output stages now run from the filtered gate rail VGATE, and that path is down to 0.014 uA (the same diagnostics on commit 1f8645b).
- **VBP tracking at ss_hot.** With 63 pF of decoupling VBP read 0.066 mV against the plan's 0.06 mV with IOUT at 0.9 V. At 95 pF VBP settled so slowly after power-up that the function testbench read a code error of 0.46 LSB and a test-read error of 0.096 LSB at ss_cold (sign-off sim of commit 39a749f at ss_cold, schematic). At 80 pF VBP reads 0.055 mV at ss_hot (sign-off sim of commit 1f8645b at ss_hot, schematic), and the function testbench reads 0.16 LSB and 0.048 LSB at ss_cold (commit 1f8645b) and 0.21 LSB and 0.070 LSB at ss_hot (commit d9abe98), where the gate rail with 63 pF had read 0.071 LSB and 0.046 LSB. The first codes after power-up carry that error, since VBP settles more slowly with more decoupling.
- **Test pin above IOUT at ff_hot.** With IOUT at 0.3 V, code 255, one segment selected and the tester holding ITEST at 0.9 V through 1 kOhm, the pin rises to 0.98 V and the drain junctions of the unselected test switches pass 0.53 uA (0.107 LSB) into their segment nodes and on to IOUT. Both itest rows miss their 0.1 LSB there (sign-off sim of commit d9abe98 at ff_hot, schematic). Test mode off reads 0.017 LSB. The test path now blocks both ways (see "Test path open one way" under Switches).
- **Diagnostic decks without the kit's settings.** The first path diagnostics ran ngspice without the kit's spinit, so BSIM's nf and W compatibility mode was off, and the baseline read 1.08 uA where the sign-off sim of the same deck read 1.10 uA. The diagnostic script now copies the kit's spinit into each run folder and refuses a log without the compatibility mode.
- **Ripple on the drawn array.** With the extracted array and 80 pF on VBP, the output ripple at ss_hot with IOUT at 0.9 V read 1.259 uA, over the specification's 1.25 uA, and VBP's tracking 0.170 mV (sign-off sim of commit f1e19f2 at ss_hot, extracted). At tt the same commit read 1.00 uA and 0.145 mV, at ss_cold 1.11 uA and 0.149 mV. The extraction puts about 200 fF from VBP to quiet nodes (163 fF to VSS, the MP gate edges' fringe, and 38 fF to the segment nodes) and 256 fF from VBC to VSS and the segment nodes, where the plan allows VBP 30 fF. The decoupling is now 160 pF on VBP and 46 pF on VBC, and the ripple at ss_hot and 0.9 V reads 1.064 uA (sign-off sim of commit 4bebd81 at ss_hot, extracted), 0.93 uA or less elsewhere. VBP then settles after power-up with a time constant of 9 us instead of 5 us, so the function testbench's first code moved from 30 us to 75 us (sign-off sims of commit 75fddf9 at ss_cold and ss_hot, extracted). VBP tracking is still over its 0.06 mV (Supply ripple, Extracted array).
- **VBP tracking on the drawn array.** With 160 pF of decoupling VBP still lagged VDDA by 0.083 mV at ss_hot with IOUT at 0.9 V, over the plan's 0.06 mV (CI run of commit aa87c4e, extracted), and more decoupling slowed VBP's settling after power-up past the first code. The reference now has four units, each with its own 5 uA sink, and 320 pF, so VBP settles as fast as before and lags by 0.047 mV (CI run of commit 7d72021 at ss_hot, extracted). The supply current rises by 10 uA, to 36.3 uA at tt against the 40 uA limit.

## Testbenches

- **Branch currents rang.** Under trapezoidal integration the current of a 0 V source feeding the 5 pF driver model rang from step to step, and settling read as 2000 ns. The settling, supply and ripple testbenches integrate with Gear.
- **Counter under Gear.** With Gear integration the counter's flip-flops counted twice on some strobe edges, so test mode selected the wrong segment. The function testbench keeps trapezoidal integration and reads its currents across the load resistors, where no ringing appears. The cause is numerical, see the note under Logic.
- **Slow linearity sweep.** In an interrupted sign-off run at commit 7d850c6, a linearity run with mismatch took 13 to 25 minutes, because gmin stepping ran at about 150 of the 256 sweep points. The cause is the simulator mode, not the circuit. Under HSPICE compatibility ngspice solves every sweep point from a cold start, and a cold start of the holder loop fails plain Newton iteration. The testbench leaves that mode before its sweep, so each point starts from the last one, and a tt run at commit 803bb5a took about 2 minutes, with the same currents to within 1e-14 A. At ss_cold and ss_hot some points still need gmin stepping, and a run takes about 8 minutes. The sweep also visits the codes so that each step turns exactly one segment (the upper nibble one thermometer step at a time, the lower nibble in Gray order).
- **False points in the linearity sweep.** At reltol 1e-3 the points that needed gmin stepping stopped off their true solution: VBP 24 mV high and code 0 at 6 uA in a reduced ss_cold deck, and code 246 alone 0.16 LSB high in the whole circuit at ss_cold, sample 2. The testbench now runs at reltol 1e-5 (doc/linearity.md).
- **Gmin stepping at ss_cold.** The linearity sweep needed gmin stepping at about 90 points at ss_cold, 8 minutes a run on the schematic array and more than 30 minutes on the extraction. The cause was the drivers' hand-over inside one Newton solve, which pulled the segment node and the holder loop far from their solution (doc/linearity.md). The testbench now holds each switch gate line at the rail its driver gives in DC. It reproduces the through-driver sweep within 2.4e-4 LSB at every corner, and one ss_cold run of the extracted array takes 37 s (`signoff sim` of commit 134094e).
- **Readings across an edge.** The function testbench first averaged each code over a window that ended on the next code's edge, so a synthetic ideal DAC read 3 LSB off at code 0. Each reading now stops 20 ns ahead of the next edge, and a test runs the post script on a synthetic ideal run.
- **Test-mode readings.** The strobe readings first ran past the point where the next strobe's code is set, which read the segments of code 240 under code 112. Readings now end half a strobe period after their strobe.

## Layout

- **Stacked vias lost.** In Magic, metal painted over a via cut replaces the cut. The first draft painted pads after cuts, every stacked via disappeared, and the units' VDDA came out as a net of its own (`signoff extract` of the draft that became commit ac3aeae). The script now paints every cut after the cell's metal.
- **N-tap beside the resistor.** A unit's n-tap 0.7 um from the resistor head broke the precision-resistor spacing to N+ (rpm.3), and the tap's own n-well enclosure was short at the cell edge (Magic full rules on the same draft). The resistor moved 0.1 um right and the tap 0.1 um in.
- **Latch-up distance in the switch cell.** The test switch's p-diffusion stood more than 15 um from the slot's only n-tap (LU.3, same draft). Each switch slot now has an n-tap at both ends.
- **Segment wires on the well.** In `signoff extract` of commit ac3aeae the segment nodes had 995 fF of wire capacitance to VDDA, mostly the met2 tracks' fringe to the n-well, which would carry about 0.3 uA of supply ripple into IOUT at full scale. A local-interconnect shield on VSS under every track band and the top of each output bar, and the output moved to the cascode's middle finger, bring it to 582 fF (sign-off run of commit 9843003, extracted).
- **VBP on the substrate.** With the bias trunks over bare substrate and the shield running under the VBP lines, VBP had 199 fF to VSS in `signoff extract` of commit e4da7a3. The array's n-well now reaches under the trunks and the shield stops short of the VBP line, which leaves 163 fF, the MP gates' own edge fringe (sign-off run of commit 9843003, extracted).
- **Drop bench without the circuit.** The first drop bench read only the GDS, and signoff refused its figure because the command never read the extracted netlist it supplies (sign-off run after commit 8cd6370). The bench now checks that netlist's count of unit resistors against the network it solves.

## Logic

- **Extra counts under Gear.** The test-segment counter advanced by an extra step on some strobe edges when the whole circuit ran under Gear integration. We ran the gate netlist alone (`make gear`, deck crossings/gear.sp at tt, 27 C, VDDD 1.8 V, twenty strobes through kit buffers from 1 ns edges, 5 fF on every enable) under both methods at several maximum steps. The table gives the result of each run of `make gear` at commit 189422b, schematic.

  | Method | Maximum step | Wrong counts in 21 readings | Counts after strobes 16 to 20 |
  |---|---|---|---|
  | Gear | 20 ns | 4 | 0 3 4 5 6 |
  | Gear | 5 ns | 3 | 0 1 3 4 5 |
  | Gear | 1 ns | 4 | 0 3 4 5 6 |
  | Gear | 0.5 ns | 0 | 0 1 2 3 4 |
  | Gear | 0.2 ns | 0 | 0 1 2 3 4 |
  | Gear | 0.1 ns | 0 | 0 1 2 3 4 |
  | Gear, trtol 1 | 1 ns | 0 | 0 1 2 3 4 |
  | Gear, reltol 1e-5 | 1 ns | 0 | 0 1 2 3 4 |
  | trapezoidal | 20 ns | 0 | 0 1 2 3 4 |
  | trapezoidal | 1 ns | 0 | 0 1 2 3 4 |

  The error lands on strobe 17 or 18 depending on the step, and it goes away at 0.5 ns or with a tighter truncation or tolerance setting, so it is numerical and not a race in the logic. In the Gear run at 1 ns, bit 1 rises on the falling edge of strobe 17 (3550 ns), 49 ns after its D input settled. A copy of that deck that also saved the flip-flop's internal nodes shows the cause. The master latch of that flip-flop (node a_761_289# of sky130_fd_sc_hd__dfrtp_1) jumps from 0 to 1.45 V at 3550.5 ns while its internal clocks still sit at 1.80 V and 0 V, so the latch is closed and no device can drive it, and the open slave passes the wrong value to Q. At 0.2 ns the same latch opens only after the clock falls and the slave holds 0. A testbench that clocks the counter under Gear must limit its maximum step to 0.5 ns or set trtol to 1. The settling, supply and ripple testbenches hold STROBE low, so their figures are not affected.


## Crossings

- **Cascode margin at the fast, hot, low-supply crossing.** At ff, 85 C, VDDA 1.71 V with the high resistor and capacitor corners, and IOUT at 0.9 V, MC keeps only 7.4 mV beyond its Vdsat in the ripple trough, against the project's 50 mV (crossing run of commit 189422b at ff_hot_low_vdda, schematic). An operating point at the trough shows that the unit's resistor drops 363 mV there (339 mV at ss_hot), MP keeps 81 mV beyond Vdsat and MC 7 mV, so the two together have 88 mV to share and no VBC can give each 50 mV. The unit resistor is now the plan's fallback of 50 kOhm (49.5 um), in the units, the reference cells, the VBC generator and the holder's keep-alive unit. MC then keeps 63 mV in the ripple trough at the crossing and the ripple there falls from 1.20 uA to 1.00 uA (crossing runs of the circuit of commit a67933a at ff_hot_low_vdda, extracted array).
- **VBP tracking at the same crossing.** VBP's 1 MHz amplitude relative to VDDA is 0.087 mV with IOUT at 0.9 V, over the plan's 0.06 mV (`make crossings` run of commit 08523a7, extracted array). The row is open at every corner.

## Model

- **Reference shunt counted twice.** The model first took reference_current as the source's 5 uA, while unit_current had been taken with the testbench's 1 GOhm shunt drawing 0.95 nA from the pin. The model then ran 0.019 % low, which hid most of the 0.027 % by which it stands above the transistors at the ends of the output range, and the errors read 0.0078 % (sign-off sim of commit ec2db69 at tt, schematic). reference_current is now the pin's own current, the source less the shunt's.
- **Six digits from echo.** ngspice's `echo` of a vector gives six significant digits, so the one-unit segment's conductance, an 8 nA difference between two 5 uA currents, was known only to about 0.1 % (sign-off sim of commit d8bca05 at tt, schematic). The testbench now reads every figure from `print`, which gives ten, and conductance_b1 moved from 26.70 nS to 26.77 nS at tt.
