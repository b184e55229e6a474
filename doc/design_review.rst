Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it at the worst corner with real loads. Each finding below gives the failing case, its severity, what we changed, and the run in this project that shows the fix. R1 to R11 are serious or fatal; R12 to R14 are minor. A second reading of the plan against the benches added S1 and S2. The plan's second revision (gate rail, drivers apart from the drawn switches, layout of the core) was reviewed in the same way (V1 to V4), and a whole run of the first cut added three findings on the measurements (F1 to F3). The crossings of the supply, temperature and process ranges added F4.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold a standard pfet_01v8 source device needs about 1.3 V of VSG, so VBP falls to about 0.05 V and VBC below ground. The sinks that set both sit in triode and full scale collapses.
     - fatal
     - Every PMOS in the current path, and the VBC replica diode, is pfet_01v8_lvt. VBP sits near 0.48 V and VBC near 0.44 V at ss_cold, above the sinks' 0.35 V compliance.
     - linearity bench prints VBP and VBC less their sinks' compliance at every corner; full_scale row
   * - R2
     - At ss_cold a thin-oxide switch with its well at VDDA needs about 1.2 V of VSG at 80 uA, leaving 0.13 V for the source device and cascode.
     - fatal
     - Switches are pfet_01v8_lvt, about 20/0.35, in an n-well tied to the segment node.
     - inl and full_scale rows at 0.3 V and 0.9 V at every corner; cascode margin printed by the ripple bench
   * - R3
     - At ss_hot with IOUT at 0.9 V and VDDA in the ripple trough, the segment node stays put while the stack follows VDDA, so the cascode reaches its knee and ripple exceeds 1.25 uA.
     - fatal
     - The drain-side stack is closed at VDDA 1.66 V with 50 mV margins, an output-resistance line is added to the ripple budget, and 50 kOhm is the fallback resistor, which F4 brought into use.
     - supply_ripple row at 0.9 V; cascode_margin row (VSD less Vdsat in the trough)
   * - R4
     - VBP's tracking budget counted only capacitance to VSS, but IOUT, DUMP and the nodes of switched-on segments are quiet at 1 MHz too, and the reference sink adds its conductance.
     - serious
     - At most 30 fF from VBP to any quiet node, a cascoded sink above 5 MOhm, and VBP never crossing a segment wire or IOUT unshielded.
     - vbp_tracking row; supply_ripple row (the extracted array is still to be drawn)
   * - R5
     - With 5 uA in DUMP (code 255) the holder's second pole is near 0.9 MHz, and plain Miller compensation leaves about 35 degrees.
     - serious
     - Miller capacitor with a nulling resistor of at least 1/gm of the sink at 5 uA.
     - stability row at code 255 and code 0, IOUT at 0.3 V and 0.9 V
   * - R6
     - On a 255 to 0 step at ss_hot, 1.28 mA lands on DUMP while a 5 uA OTA needs about 12 ns to lift the sink gate. DUMP peaks above the cells' compliance and the dumped cells kick VBP.
     - serious
     - The holder's output stage is slew-boosted, and the out switches let go over a few nanoseconds, so DUMP stays below VDDA less 0.7 V.
     - dump_compliance row
   * - R7
     - An uncascoded input mirror with its sink at VBP and its diode 0.3 V higher copies IREF 1 to 9 % wrong.
     - serious
     - The mirror is cascoded on both sides, its bottom devices see equal VDS, and they are 16/8, so mismatch moves the copy about 0.6 % (sign-off run of commit 1a5e324, schematic).
     - full_scale row; mirror copy error printed by the linearity bench
   * - R8
     - A holder tail built as a unit replica falls into triode at IOUT 0.9 V and ss_cold, and its triode devices tie VBP to a quiet node.
     - fatal
     - The tail is an undegenerated PMOS biased from VBN through its own diode.
     - supply_ripple and vbp_tracking rows at 0.9 V; stability row at 0.9 V; supply_current row
   * - R9
     - A 10 mV drop on VDDA across the array moves a unit by 3 %, and an even profile is not cancelled by the common centroid.
     - serious
     - At most 1 mV from the reference to any unit, a VDDA mesh symmetric about the centre, alternating thermometer order, mesh resistance added to the extracted netlist.
     - comes with the drawn array (listed as open)
   * - R10
     - A bench reference with 10 MOhm of shunt loses 1.2 to 1.5 % of full scale before any circuit error.
     - serious
     - The bench reference has 1 GOhm and 1 pF.
     - full_scale and function_full_scale rows
   * - R11
     - With IREF on before VDDA the input cascode has no bias, and after power-up VBP slews its decoupling at 5 uA for 10 to 15 us.
     - serious
     - The input cascode is biased from IREF itself, and the first code comes 30 us after the supplies start.
     - function rows, from power-up with the reference on from t = 0
   * - R12
     - 64 um of 0.35 um res_high_po is about 65 kOhm, because the effective width is 0.326 um and the heads add resistance.
     - minor
     - 59 um made 60 kOhm. The unit resistor is now 49.5 um for 50 kOhm (F4).
     - unit current and full_scale row
   * - R13
     - The holder tail's PMOS diode branch was missing from the current budget.
     - minor
     - Counted, 31 uA in all.
     - supply_current row
   * - R14
     - The drain side was said to bind at ss_hot alone, but with lvt devices the gate side binds at ss_cold and the drain side at ss_hot.
     - minor
     - Both headroom tables are kept.
     - every row at ss_cold and ss_hot
   * - S1
     - The function row is measured against the line through the measured codes 0 and 255, so a circuit that powers up with 4 uA units, or with a dead output, reads about 0 LSB.
     - serious
     - Code 255 after power-up must lie within 3 % of 1.275 mA and code 0 within 1 LSB of zero.
     - function_full_scale and function_zero rows
   * - S2
     - No row judged the current at ITEST, so a stuck test switch or a select bus wired in reverse passed every row.
     - serious
     - In test mode, strobes 1 to 7 run at code 112 and 8 to 15 at code 240. ITEST must read 16 LSB and IOUT the code less the selected segment, and each segment's ITEST reading must match its own step at IOUT.
     - test_select and test_read rows
   * - V1
     - With IOUT at 0.3 V and the tester holding ITEST at 0.9 V through 1 kOhm, every off test switch had its p+ drain on ITEST and its n-well on a segment node near 0.3 V. With a segment selected the pin rose to 0.98 V, and the junctions passed current into the unselected segments and on to IOUT: 0.107 LSB at ff_hot, test mode on (sign-off sim of commit d9abe98, schematic).
     - serious
     - Each test path is two 20/0.35 switches back to back, the first with its well on the segment node and the second in one n-well on ITEST, so the path blocks whichever side is higher. The same case reads 0.0001 LSB at ff_hot (sign-off sim of commit db9b568, schematic).
     - itest_iout_error and itest_leakage rows, IOUT at 0.3 V, ITEST at 0.6 V then 0.9 V, test mode off and on, every corner
   * - V2
     - A gate rail of 300 kOhm and 50 pF would recover only 12 % of a full-scale step's dip within one 2 us hold, and alternating 0 and 255 would pump it 0.35 to 0.5 V below VDDA.
     - minor
     - The rail is 40 kOhm of res_high_po and 85 pF of MOS capacitance to VSS (corner 40 to 53 kHz). Through alternating 0 and 255 the rail dips 54 to 62 mV per step and keeps 1.65 V at its lowest, while no segment node rises above 0.96 V, so every off switch stays off.
     - function bench prints vgate_dip_mv, vgate_recovery_mv and vgate_rest_mv at every corner; supply_ripple row
   * - V3
     - A drop computed from the script's own strap widths passes a strap or via that was never drawn.
     - minor
     - The drop is read from the drawn VDDA net by Magic's resistance extraction, with the feed from the pad, and solved with every unit at 5 uA: 0.661 mV from the pad to the farthest resistor top (sign-off run of commit e9ab819, extracted). Leaving out every unit via4, or both met5 ring bars, still reads 0.70 and 0.67 mV, so the row catches only a large omission. The layout fault is therefore a swapped unit, which LVS catches.
     - vdda_drop row in the drawn array's sign-off
   * - V4
     - The plan called the reference cell four units sunk by one copy of IREF, which would set full scale to 0.32 mA.
     - serious as written
     - Every reference unit is sunk by its own 5 uA copy, so each carries a unit's current. There were two, as the plan now says, and there are four since the fix of F3.
     - full_scale and supply_current rows
   * - F1
     - At ss_cold, mismatch sample 2, code 246 alone read 0.16 LSB high, because ngspice's default reltol of 1e-3 lets the 1.27 mA output settle anywhere within about 1.3 uA and the points solved by gmin stepping ended off their true solution.
     - serious
     - The linearity testbench runs at reltol 1e-5. On the extracted array, sample 2 at 1e-6 moves no code by more than 7.5e-4 LSB and full scale by 0.0003 % at tt and at ss_cold (`signoff sim` of commit 134094e, doc/linearity.md).
     - the same sample at two tolerances, recorded in doc/linearity.md
   * - F2
     - At ss_cold most linearity runs needed dynamic gmin stepping at dozens of sweep points and took 10 minutes or more, so the whole CI run took 88 minutes on a shared machine.
     - serious
     - The cause was the drivers' hand-over inside one Newton solve, which threw the segment node and the holder loop far from their solution. The linearity testbench now holds each switch gate line at the rail its driver gives in DC, which reproduces the through-driver sweep within 2.4e-4 LSB at every corner, and one ss_cold run of the extracted array takes 37 s (doc/linearity.md).
     - the whole CI run, timed (doc/linearity.md)
   * - F3
     - The full-scale ripple at ss_hot, 0.9 V was 1.10 uA at 50 degrees to VDDA, so capacitive paths (off switch gates held at VDDA) and in-phase paths (output conductance in the ripple trough, VBP tracking) both mattered.
     - serious
     - Each path was measured alone (doc/ripple.md). The switch drivers' output stages run on the quiet gate rail VGATE, which removed the largest path. For the drawn array's capacitance to quiet nodes the reference has four units and 320 pF of VBP decoupling, which keeps VBP's power-up time constant and halves its lag behind VDDA, to 0.047 mV at ss_hot and 0.9 V (CI run of commit 7d72021, doc/ripple.md).
     - supply_ripple and vbp_tracking rows on the extracted array
   * - F4
     - At the crossing of the fast process, 85 C and VDDA 1.71 V with the high resistor corner, which the specification's ranges allow, MC kept 7.4 mV beyond Vdsat in the ripple trough with IOUT at 0.9 V, and the ripple was 1.20 uA on the schematic, too close to 1.25 uA for the extracted array (crossing run of commit 189422b).
     - serious
     - The unit resistor is the plan's fallback of 50 kOhm, in the units, the reference cells, the VBC generator and the keep-alive unit. MP's margin is set by the VBC generator and does not change, and MC gains the 50 mV. At the crossing MC keeps 63 mV and the ripple is 1.00 uA on the extracted array, and at ss_hot the cascode margin is 112 mV (crossing runs of the circuit of commit a67933a, and the CI run of commit aa87c4e).
     - cascode_margin and supply_ripple rows at the locked corners; `make crossings` outside CI (doc/crossings.md)
