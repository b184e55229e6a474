# Supply ripple

A 50 mV ripple at 1 MHz on VDDA reaches IOUT at full scale by several paths. Capacitive paths put a current in quadrature with VDDA into the segment nodes, which the on out switches pass to IOUT. Resistive paths move the unit current itself, in phase with VDDA: VBP and VBC that lag VDDA, and the array's output conductance in the ripple trough. The specification allows 1.25 uA on the extracted array, and we hold the schematic to 0.85 uA so that extraction has some room.

Three changes came out of the measurements below.

- The switch drivers take their high level from a gate rail VGATE in idac8_bias. Before, an off dump or test switch held its gate at VDDA while its channel side (the segment node) stayed at IOUT, and its gate capacitance coupled the whole ripple into the segment. This was the largest single path.
- VBP's decoupling to VDDA went from 63 pF to 80 pF on the schematic.
- For the drawn array, VBP's decoupling went to 160 pF and VBC's from 23 pF to 46 pF, and the function testbench's first code moved from 30 us to 75 us.

## Gate rail

VGATE is VDDA through a poly resistor, decoupled to VSS by an NMOS held in inversion. Only the output stages of the drivers (MDRVOP, MDRVDP, MDRVTP, with their wells) sit on the rail. The input inverters, the non-overlap logic and the sense inverters stay on VDDA, so the low-crossing hand-over still compares each gate against the same sense threshold. At rest the drivers draw only leakage, so VGATE sits a few mV below VDDA.

| Element | Device | Value |
|---|---|---|
| R_GATE | res_high_po_0p35, 39 um | about 40 kOhm (34 kOhm at res low, 47 kOhm at ss_hot) |
| C_GATE | nfet_01v8 10/10, 110 devices | about 85 pF |

C_GATE was read from the rail's recovery at ss_hot, a time constant of 4.0 us with 47 kOhm. The rail's corner then lies near 53 kHz at ff_hot (res low), 47 kHz at tt and 40 kHz at ss_hot, so the rail passes about 1/20 of the ripple at 1 MHz.

An off switch stays off while its gate sits above its segment node less |Vt|. The segment node never rises above about 0.96 V (IOUT at 0.3 V plus the switch's VSG at ss_cold, or IOUT at 0.9 V plus the triode drop), while the rail's lowest point in the function testbench is 1.65 V (ss_cold and ss_hot), so every off switch keeps its gate about 0.7 V above its source.

A full-scale step charges one set of switch gates (out or dump) from the rail, and alternating steps pump it down because a plain RC recovers only part of each dip within a 2 us hold. The function testbench steps five times between codes 0 and 255 and prints the rail's deficit below VDDA at rest (`vgate_rest_mv`), its largest dip below rest within a hold after a full-scale step (`vgate_dip_mv`), and the largest deficit left at the end of such a hold (`vgate_recovery_mv`).

| Corner | vgate_rest_mv | vgate_dip_mv | vgate_recovery_mv | Run |
|---|---|---|---|---|
| tt | 2.0 | 57.5 | 35.3 | sign-off sim of commit d9abe98 at tt, schematic |
| ss_cold | 3.0 | 54.3 | 33.9 | sign-off sim of commit 1f8645b at ss_cold, schematic |
| ss_hot | 3.9 | 58.0 | 36.9 | sign-off sim of commit d9abe98 at ss_hot, schematic |
| ff_hot | 1.1 | 61.9 | 36.2 | sign-off sim of commit d9abe98 at ff_hot, schematic |

The dip stays well inside the 150 mV that the plan allows per step, even pumped. The rail does not recover fully within one hold (about 60 % of a dip is left after 2 us), because a corner below 60 kHz needs a time constant above 2.7 us. What is left costs nothing in current, since the off switches are far from conducting and the on switches have their gates at VSS.

## Paths at ss_hot, IOUT 0.9 V

Each path was measured by removing it alone in a copy of the ripple testbench's deck, and taking the difference of the output phasors. The copies use ideal elements (a follower, a quiet source), so they are diagnostics and never sign-off benches. `benches/diagnostics/ripple_paths.tcl` writes and runs them from the run folder that `signoff sim signoff/idac8.toml ripple --corner ss_hot --at vout=0.9 --schematic` leaves (the variant without junctions needs the array built of units). Phases are against VDDA, positive leading.

| Path | How it is removed | Before | After |
|---|---|---|---|
| off switch gates | the drivers (and the rail) fed from a quiet DC source | 0.351 uA, 90 deg | 0.014 uA, 4 deg |
| well junctions of MP and MC | AD, AS, PD and PS of both set to 0 in every unit | 0.135 uA, 90 deg | 0.135 uA, 90 deg |
| VBP tracking | VBP driven by an ideal follower of VDDA from the bias's own operating point | 0.163 uA, -2 deg | 0.135 uA, -2 deg |
| VBC tracking | the same follower on VBC | 0.062 uA, 13 deg | 0.060 uA, 13 deg |
| holder supply | the holder fed from a quiet DC source | 0.094 uA, 164 deg | 0.080 uA, 160 deg |
| rest, IOUT at 0.9 V | all five paths above removed at once | 0.590 uA, 32 deg | 0.590 uA, 32 deg |
| rest, IOUT at 0.8 V | the same, with 100 mV more cascode margin | 0.405 uA, 40 deg | 0.405 uA, 40 deg |
| rest, IOUT at 0.3 V | the same, with the out switch as a second cascode | 0.279 uA, 49 deg | 0.279 uA, 49 deg |
| total | nothing removed | 1.096 uA, 50 deg | 0.848 uA, 35 deg |

"Before" is commit 1200640 and "after" commit 1f8645b, both on the schematic. Paths do not add exactly, since the rail, VBP and the array's current interact.

- The holder path opposes the rest (160 deg), so quieting the holder raises the ripple. Its VBP figure in that copy rises too, because the keep-alive unit's source then stops following VDDA.
- The rest is what the units do by themselves with VBP and VBC following VDDA exactly. Its in-phase part (0.50 uA at 0.9 V, 0.31 uA at 0.8 V) falls as the cascode margin grows, so it is mostly the array's output conductance in the ripple trough, where MC keeps 59 mV beyond Vdsat. Its quadrature part (about 0.3 uA at every output voltage) comes mainly from the overlap capacitance of every MC from VBC, which must ripple with VDDA, to its drain on the segment node.
- The remaining paths sit in the unit cell (junctions, MC overlap, output conductance), which this change leaves as it is.

## VBP tracking

VBP follows VDDA through its decoupling (C_VBP) and the gate-source capacitance of every MP, whose sources follow VDDA. The unit current's own ripple moves the MP sources by the current times R, and that couples back onto VBP through about 29 pF of gate-source capacitance, so VBP tracking and the output-conductance path feed each other. Raising C_VBP is the direct lever in the bias block. Power-up sets its cost, since the reference sinks slew VBP across C_VBP after VDDA has ramped and the small-signal settling time constant is C_VBP over the reference units' conductance.

| C_VBP | vbp_tracking, ss_hot, 0.9 V | Ripple, ss_hot, 0.9 V | Function at ss_hot: code error, test read | Function at ss_cold: code error, test read |
|---|---|---|---|---|
| 63 pF | 0.066 mV | 0.871 uA | 0.071 LSB, 0.046 LSB | not run |
| 80 pF | 0.055 mV | 0.848 uA | 0.211 LSB, 0.070 LSB | 0.158 LSB, 0.048 LSB |
| 95 pF | not run | not run | not run | 0.458 LSB, 0.096 LSB |

The 63 pF figures come from sign-off sims at ss_hot of an uncommitted working copy with the gate rail, the 80 pF figures from commits 1f8645b (ripple, ss_cold) and d9abe98 (ss_hot function), the 95 pF figures from commit 39a749f, all on the schematic. The function testbench's worst codes are the first ones, read 30 to 34 us after the supplies start (code 128 reads 0.21 LSB low at ss_hot with 80 pF, and every code from 64 on lies within 0.06 LSB of the line), and the test-read figure compares each segment with the step read at code 112 or 240.

At 95 pF the test-read figure comes within 4 % of its 0.1 LSB limit at ss_cold, so we keep 80 pF. The row is met there at the cost of some of the function testbench margin, which was 0.071 LSB of code error and is now 0.211 LSB against a 1 LSB limit.

## Extracted array

The drawn array adds capacitance from both bias lines to nodes that are quiet at 1 MHz. The extraction that the sign-off sim of commit f1e19f2 simulates gives the following.

| Net | VSS | Segment nodes | The other bias | Unit nodes | VDDA |
|---|---|---|---|---|---|
| VBP | 163 fF | 38 fF | 190 fF | 759 fF | 1045 fF |
| VBC | 105 fF | 151 fF | 190 fF | 188 fF | 877 fF |

The unit nodes are the MP sources and drains, which follow VDDA and VBC. VBP's 163 fF to VSS is the fringe of the 255 MP gate edges, which Magic assigns to the substrate. With the segment nodes that makes about 200 fF from VBP to quiet nodes, where the plan allows 30 fF. VBP lags VDDA by roughly that capacitance over its decoupling, so at 80 pF the extracted array missed both rows at ss_hot.

In the bias block the lever is the decoupling. Every row below is at ss_hot with IOUT at 0.9 V on the extracted array. The first row is the sign-off sim of commit f1e19f2. The others are copies of that run's deck with only the count of the decoupling devices changed, run by ngspice in the kit's compatibility mode, so they are diagnostics. The time constant is that of the full-scale current's approach to its final value after power-up, from copies of the same deck with VDDA, VDDD and the code buffers ramped from 0 V over 10 us.

| C_VBP | C_VBC | vbp_tracking | Ripple | Power-up time constant | Full scale at 60 us, against its final value |
|---|---|---|---|---|---|
| 80 pF | 23 pF | 0.170 mV | 1.259 uA, 36 deg | 4.9 us | -0.002 LSB |
| 160 pF | 23 pF | 0.093 mV | 1.109 uA, 42 deg | 9.0 us | -0.39 LSB |
| 160 pF | 46 pF | 0.091 mV | 1.064 uA, 43 deg | not run | not run |
| 160 pF | 69 pF | 0.090 mV | 1.048 uA, 43 deg | not run | not run |
| 240 pF | 23 pF | 0.064 mV | 1.056 uA, 44 deg | 13 us | -2.9 LSB |
| 320 pF | 23 pF | not run | not run | 17 us | -8.3 LSB |

At ss_cold the same power-up copy with 160 pF and 46 pF reads -0.28 LSB at 60 us, a little faster than ss_hot.

VBP settles with a time constant of the total capacitance on VBP over the conductance of the two reference units (about 45 kOhm, read from the 80 pF time constant), so the decoupling trades ripple against power-up time directly. We chose 160 pF on VBP and 46 pF on VBC. VBC settles from its own diode branch with less capacitance, and the ss_cold power-up copy with 46 pF on VBC still follows VBP's time constant.

With the first code at 65 us every function row was met at ss_hot, but code 240 read 0.063 LSB higher at the end of the run than at its first reading 16 us after the first code, and the test-read figure reached 0.085 LSB. The first code is now at 75 us, about one time constant later, and the testbench runs to 124.5 us (12 to 13 minutes a corner on the extracted array).

| Corner | First code | Code error | Test read | Test select | Full-scale error | Run |
|---|---|---|---|---|---|---|
| ss_hot | 65 us | 0.059 LSB | 0.085 LSB | 0.083 LSB | 0.19 % | sign-off sim of commit 4bebd81, extracted |
| ss_cold | 75 us | 0.066 LSB | 0.046 LSB | 0.074 LSB | 0.27 % | sign-off sim of commit 75fddf9, extracted |
| tt | 75 us | 0.062 LSB | 0.048 LSB | 0.071 LSB | 0.04 % | sign-off sim of commit 75fddf9, extracted |
| ss_hot | 75 us | 0.071 LSB | 0.062 LSB | 0.083 LSB | 0.19 % | sign-off sim of commit 75fddf9, extracted |
| ff_hot | 75 us | 0.057 LSB | 0.047 LSB | 0.066 LSB | 0.30 % | sign-off sim of commit 75fddf9, extracted |

The largest code error is now code 112's own reading, not the first codes. IOUT still creeps up slowly after the first code (code 240 reads 0.040 LSB higher at 124 us than at 91 us at ss_hot, about 0.0015 LSB per us at full scale), and that creep is most of the test-read figure.

Even 240 pF leaves 0.064 mV, and 0.06 mV with some margin needs about 300 pF, whose 16 us time constant with two reference units would push the first code past 110 us. The reference now has four units instead of two, each sunk by its own 5 uA copy of IREF, and C_VBP is 320 pF. The slew current and the conductance both double, so VBP slews and settles after power-up as it did with two units and 160 pF, while its lag behind VDDA halves. The cost is 10 uA of supply current.

| Reference | vbp_tracking, ss_hot, 0.9 V | Ripple, ss_hot, 0.9 V | Function at ss_hot: code error, test read | Supply current, tt |
|---|---|---|---|---|
| two units, 160 pF | 0.083 mV | 0.991 uA | 0.076 LSB, 0.055 LSB | 26.4 uA |
| four units, 320 pF | 0.047 mV | 0.916 uA | 0.073 LSB, 0.042 LSB | 36.3 uA |

The first row is the CI run of commit aa87c4e and the second the CI run of commit 7d72021, both with the 50 kOhm unit resistor on the extracted array. The drawn array's 0.16 pF from VBP to VSS stays, and most of it is the fringe of the MP gate edges, which Magic gives to the substrate even inside the n-well.

## Results at every corner

On the extracted array with 160 pF on VBP and 46 pF on VBC, from sign-off sims of commits 4bebd81 and 75fddf9 (the same circuit), one per corner and output voltage:

| Corner | Ripple, 0.9 V | Ripple, 0.3 V | vbp_tracking, 0.9 V | vbp_tracking, 0.3 V | Cascode margin, 0.9 V |
|---|---|---|---|---|---|
| tt | 0.827 uA, 47 deg | 0.695 uA, 51 deg | 0.077 mV | 0.072 mV | 215 mV |
| ss_cold | 0.925 uA, 43 deg | 0.761 uA, 49 deg | 0.080 mV | 0.074 mV | 152 mV |
| ss_hot | 1.064 uA, 43 deg | 0.714 uA, 54 deg | 0.091 mV | 0.075 mV | 60 mV |
| ff_hot | 0.778 uA, 48 deg | 0.665 uA, 51 deg | 0.078 mV | 0.073 mV | 272 mV |

supply_ripple is met everywhere, with 15 % to spare at ss_hot and 0.9 V. vbp_tracking misses its 0.06 mV at every corner.

With the 50 kOhm unit resistor (doc/crossings.md), in the CI run of commit aa87c4e on the extracted array:

| Corner | Ripple, 0.9 V | Ripple, 0.3 V | vbp_tracking, 0.9 V | vbp_tracking, 0.3 V | Cascode margin, 0.9 V |
|---|---|---|---|---|---|
| tt | 0.861 uA, 45 deg | 0.733 uA, 48 deg | 0.076 mV | 0.071 mV | 261 mV |
| ss_cold | 0.945 uA, 42 deg | 0.801 uA, 46 deg | 0.076 mV | 0.072 mV | 201 mV |
| ss_hot | 0.991 uA, 43 deg | 0.747 uA, 51 deg | 0.083 mV | 0.074 mV | 112 mV |
| ff_hot | 0.815 uA, 46 deg | 0.702 uA, 48 deg | 0.077 mV | 0.072 mV | 314 mV |

The larger cascode margin lowers the in-phase ripple at ss_hot and 0.9 V, and VBP tracking there improves from 0.091 mV to 0.083 mV. The smaller degeneration raises the ripple a little where the margin was already wide.

With four reference units and 320 pF on VBP as well (VBP tracking, above), in the CI run of commit 7d72021 on the extracted array:

| Corner | Ripple, 0.9 V | Ripple, 0.3 V | vbp_tracking, 0.9 V | vbp_tracking, 0.3 V | Cascode margin, 0.9 V |
|---|---|---|---|---|---|
| tt | 0.786 uA, 50 deg | 0.667 uA, 54 deg | 0.043 mV | 0.041 mV | 261 mV |
| ss_cold | 0.868 uA, 46 deg | 0.734 uA, 51 deg | 0.044 mV | 0.041 mV | 201 mV |
| ss_hot | 0.916 uA, 48 deg | 0.690 uA, 56 deg | 0.047 mV | 0.042 mV | 112 mV |
| ff_hot | 0.738 uA, 51 deg | 0.633 uA, 55 deg | 0.044 mV | 0.042 mV | 314 mV |

Every ripple row is met at every corner and output voltage.

On the schematic, from commits 1f8645b and d9abe98 (the latter changes only the itest testbench), one sign-off sim per corner and output voltage.

| Corner | Ripple, 0.9 V | Ripple, 0.3 V | vbp_tracking, 0.9 V | vbp_tracking, 0.3 V |
|---|---|---|---|---|
| tt | 0.576 uA, 40 deg | 0.434 uA, 45 deg | 0.037 mV | 0.030 mV |
| ss_cold | 0.686 uA, 36 deg | 0.507 uA, 42 deg | 0.041 mV | 0.033 mV |
| ss_hot | 0.848 uA, 35 deg | 0.462 uA, 48 deg | 0.055 mV | 0.033 mV |
| ff_hot | 0.519 uA, 42 deg | 0.399 uA, 45 deg | 0.036 mV | 0.030 mV |

## Test pin above IOUT

Every test switch has its n-well on its segment node and its p+ drain on ITEST. With IOUT at 0.3 V a segment node sits near 0.75 to 0.95 V, so a tester holding ITEST at 0.9 V forward-biases the drain junctions of the off test switches a little. The itest testbench holds IOUT at 0.3 V at code 255 and the tester at 0.6 V and then 0.9 V through 1 kOhm and 20 pF, first with test mode off and then with one strobe selecting the first segment. It prints IOUT's change between the two tester levels (`iout_error_lsb`) and the drain-junction current of the unselected test switches at 0.9 V (`leakage_lsb`), the worst of both modes. With a segment selected, its 80 uA lifts the pin to 0.98 V.

| Corner | IOUT error, off / on | Leakage, off / on | Selected segment, 0.9 V against 0.6 V |
|---|---|---|---|
| tt | 0.00002 / 0.0002 LSB | 0.00002 / 0.0002 LSB | -0.019 LSB |
| ss_cold | 0.0000003 / 0.001 LSB | 0.0000007 / 0.000001 LSB | -0.024 LSB |
| ss_hot | 0.0013 / 0.0046 LSB | 0.0013 / 0.0079 LSB | -0.056 LSB |
| ff_hot | 0.017 / 0.107 LSB | 0.017 / 0.107 LSB | -0.122 LSB |

Runs: sign-off sims of commit d9abe98 at each corner, schematic. Both rows (itest_iout_error and itest_leakage, at most 0.1 LSB) miss at ff_hot with test mode on, where the pin sits at 0.98 V and the unselected junctions pass about 0.53 uA into the segment nodes and on to IOUT. The selected segment also reads low at the higher pin voltage, because its own stack then has only about 0.8 V from VDDA.

## Other testbenches after the change

| Testbench | tt | ss_hot | Run |
|---|---|---|---|
| settling, 0 to 255 | 10.0 ns | 11.0 ns | sign-off sims of commit d9abe98, schematic |
| dump_compliance | 117 mV | 51 mV | the same |
| stability, worst phase margin | 65.2 deg | 62.9 deg | the same |
| function, code error | 0.073 LSB | 0.211 LSB | the same |
| test_read | 0.041 LSB | 0.070 LSB | the same |

At ff_hot the function testbench reads 0.050 LSB of code error and 0.034 LSB of test-read error (commit d9abe98).
