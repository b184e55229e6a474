# IDAC8 datasheet

IDAC8 is an 8-bit current-steering DAC on SKY130 that sets the reference current of the LED driver in a pulse-oximetry wearable. It sources 0 to 1.275 mA in 5 uA steps into the driver's mirror input, which holds the output between 0.3 V and 0.9 V. Every 5 uA unit is a pfet_01v8_lvt with a 50 kOhm res_high_po in its source and its own pfet_01v8_lvt cascode, so the resistor rather than the threshold sets the match. No figure depends on trimming.

The upper four code bits drive fifteen unary segments of sixteen units, and the lower four drive binary segments of 1, 2, 4 and 8 units. A set of PMOS switches steers each segment to IOUT, to a dump node that the holder keeps at the voltage of IOUT, or (unary segments only) to the test pin ITEST. A production tester reads each unary segment at ITEST, one per STROBE edge.

## Block diagram

```
 IREF --> idac8_bias --VBP, VBC--> idac8_array (drawn) ---------> IOUT
            |    |                 255 units in 19 segments ----> ITEST
            |  VGATE               with their switches ------+
            |    v                       ^                   v
            |  idac8_driver x15,         | 53 gate lines    DUMP
            |  idac8_driver_binary x4 ---+                   ^
            |    ^                                           |
            |    | 34 enables                                |
            |  idac8_logic (VDDD) <-- CODE[7:0], TEST_EN,    |
            |                         STROBE, RST_N          |
            +--VBN--> idac8_holder (senses IOUT, sinks DUMP)-+
```

Everything but the logic runs from VDDA. The logic runs from VDDD, and the drivers take their inputs from it. The drivers' output stages take their high level from the gate rail VGATE, which the bias block filters from VDDA, so the gates of the off switches stay quiet when VDDA ripples.

![The drawn array](idac8_array.png)

## Pins

| Pin | Type | Range | Function |
|---|---|---|---|
| VDDA | supply | 1.71 to 1.89 V | array, bias, holder and switch drivers |
| VDDD | supply | 1.71 to 1.89 V | logic, independent of VDDA |
| VSS | ground | 0 V | the only ground, which also ties the substrate |
| IREF | current input | 5 uA | reference current, sourced into the pin |
| IOUT | current output | 0 to 1.275 mA at 0.3 to 0.9 V | DAC output to the LED driver's mirror |
| ITEST | current output | one unary segment at 0.3 to 0.9 V | test output to the production tester |
| CODE[7:0] | input, VDDD | | DAC code |
| TEST_EN | input, VDDD | | test mode, active high |
| STROBE | input, VDDD | | selects the next unary segment on its rising edge |
| RST_N | input, VDDD | | asynchronous reset, active low |

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| VDDA | 1.71 | 1.80 | 1.89 | V | |
| VDDD | 1.71 | 1.80 | 1.89 | V | either supply may be the higher |
| Temperature | -20 | 27 | 85 | C | |
| IREF | | 5 | | uA | full scale excludes the reference's own error |
| IOUT voltage | 0.3 | | 0.9 | V | held by the load |
| ITEST voltage | 0.3 | | 0.9 | V | held by the tester, whatever the voltage of IOUT |
| STROBE frequency | | | 10 | MHz | see Strobe timing |

The characteristics below were simulated with the load and sources that follow.

- IREF comes from a 5 uA source with 1 GOhm and 1 pF in parallel. In the function testbench it is on before the supplies.
- The driver input model is 200 Ohm to a 0.6 V source with 5 pF on IOUT. IOUT then sits at 0.6 V at code 0 and 0.86 V at full scale. Rows that name an output voltage hold IOUT at that voltage instead.
- The tester holds ITEST at 0.6 V through 1 kOhm with 20 pF on the pin.
- Logic inputs come through sky130_fd_sc_hd__buf_2 buffers on VDDD from 1 ns edges.

Each figure is taken at four corners.

| Corner | Process | Temperature | VDDA | VDDD | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 27 C | 1.80 V | 1.80 V | typical |
| ss_cold | ss | -20 C | 1.71 V | 1.89 V | high |
| ss_hot | ss | 85 C | 1.71 V | 1.71 V | high |
| ff_hot | ff | 85 C | 1.89 V | 1.71 V | low |

## Power-up and code changes

IREF may be present before the supplies. VBP settles slowly after power-up, with a time constant set by its 320 pF of decoupling to VDDA over the conductance of the four reference units (doc/ripple.md, Extracted array). The function testbench ramps both supplies from 0 V in 10 us with IREF already on, releases RST_N at 20 us and applies its first code at 75 us. The code error, the full-scale and zero-scale errors after power-up and the test figures below were read after that point, and a shorter wait has not been characterised.

A new CODE takes effect through the logic and the drivers without a clock. The code path holds no state, so RST_N clears only the test selection.

## Electrical characteristics

Every figure in this section comes from the CI run of commit 7d72021 (`signoff run` of signoff/idac8.toml and signoff/idac8_array.toml on a clean clone). Every whole-circuit testbench simulates the drawn array after extraction (flat, capacitance only) with the schematics of the bias block, holder, drivers and logic, which are not drawn yet. The Netlist column calls this the extracted array. The rows of the array alone, with the bias block, are marked extracted array with the bias block. The linearity testbench holds each switch gate line at the level its driver gives in DC (VGATE off, VSS on) instead of running the logic and drivers (doc/linearity.md).

Typical is the tt corner. Where a row covers both output voltages or has mismatch samples, the typical figure is the worst of them for an error and their range for a current. Minimum and maximum are taken over the four corners, both output voltages and every mismatch sample that the row covers. Source names the sign-off row, or the bench output for figures that no row judges.

| Parameter | Condition | Min | Typ | Max | Limit | Unit | Netlist | Source |
|---|---|---|---|---|---|---|---|---|
| Resolution | | | 8 | | | bit | | |
| LSB | full scale over 255, IOUT 0.3 and 0.9 V | 4.987 | 5.000 to 5.008 | 5.027 | | uA | extracted array | full_scale |
| Full scale | code 255, IOUT 0.3 and 0.9 V | 1271.8 | 1275.1 to 1277.1 | 1282.0 | 1236.75 to 1313.25 | uA | extracted array | full_scale |
| Full scale | code 255, IOUT 0.3 and 0.9 V | 1271.8 | 1275.1 to 1277.1 | 1282.0 | 1236.75 to 1313.25 | uA | extracted array with the bias block | array_full_scale |
| Full scale | ten mismatch samples, IOUT 0.9 V | 1263.3 | 1266.8 to 1292.5 | 1296.4 | | uA | extracted array | linearity bench, code 255 |
| Full-scale change | IOUT from 0.3 V to 0.9 V | -2.22 | -1.99 | -1.72 | | uA | extracted array | full_scale |
| DNL | ten mismatch samples, IOUT 0.9 V | | 0.0791 | 0.0798 | 0.5 | LSB | extracted array | dnl |
| INL | nominal, IOUT 0.3 and 0.9 V | | 0.0015 | 0.0019 | 1 | LSB | extracted array | inl |
| INL | ten mismatch samples, IOUT 0.9 V | | 0.119 | 0.120 | | LSB | extracted array | linearity bench |
| Output compliance | specification rows met at both ends | 0.3 | | 0.9 | 0.3 to 0.9 | V | extracted array | rows at vout 0.3 and 0.9 |
| Cascode margin | code 255, IOUT 0.3 and 0.9 V, trough of the 50 mV ripple | 112.2 | 261 | | at least 50 | mV | extracted array | cascode_margin |
| Output ripple | code 255, 50 mV at 1 MHz on VDDA | | 0.786 | 0.916 | 1.25 | uA | extracted array | supply_ripple |
| Output ripple | code 255, 50 mV at 1 MHz on VDDA | | 0.763 | 0.894 | 1.25 | uA | extracted array with the bias block | array_supply_ripple |
| VBP tracking | VBP against VDDA at 1 MHz, code 255, 50 mV on VDDA | | 0.043 | 0.047 | 0.06 | mV | extracted array | vbp_tracking |
| VBP tracking | VBP against VDDA at 1 MHz, code 255, 50 mV on VDDA | | 0.043 | 0.047 | 0.06 | mV | extracted array with the bias block | array_vbp_tracking |
| Supply current | beyond the steered current, midscale | | 36.3 | | 40 | uA | extracted array | supply_current |
| Settling | code 0 to 255, within 1 LSB | 13.1 | 18.5 | 18.5 | 500 | ns | extracted array | settling |
| DUMP headroom | below VDDA less 0.7 V, falling steps | 0.053 | 0.122 | | at least 0 | V | extracted array | dump_compliance |
| Holder phase margin | code 0 and 255, IOUT 0.3 and 0.9 V | 58.6 | 64.3 | 71.7 | at least 45 | deg | extracted array | stability |
| Code error | whole circuit from power-up, code sequence | | 0.065 | 0.073 | 1 | LSB | extracted array | function |
| Full-scale error | whole circuit from power-up | | 0.023 | 0.39 | 3 | % | extracted array | function_full_scale |
| Zero-scale current | whole circuit from power-up | | 8.9e-5 | 9.7e-5 | 1 | LSB | extracted array | function_zero |
| Test read | ITEST against the segment's step at IOUT | | 0.038 | 0.042 | 0.1 | LSB | extracted array | test_read |
| Test select | ITEST against 16 LSB, IOUT against the code less 16 LSB | | 0.070 | 0.078 | 1 | LSB | extracted array | test_select |
| IOUT shift from ITEST | ITEST from 0.6 V to 0.9 V, IOUT 0.3 V, code 255, test mode off and on | | 0.00068 | 0.0014 | 0.1 | LSB | extracted array | itest_iout_error |
| ITEST leakage | unselected segments, ITEST 0.9 V, IOUT 0.3 V, test mode off and on | | 0.00068 | 0.0014 | 0.1 | LSB | extracted array | itest_leakage |
| Selected segment shift | ITEST from 0.6 V to 0.9 V | -0.032 | -0.019 | -0.017 | | LSB | extracted array | itest bench, selected_shift_lsb |
| Model full scale | against the transistors, IOUT 0.3 and 0.9 V | | 0.029 | 0.044 | 1 | % | model and extracted array | model_full_scale |
| Model midscale | against the transistors, IOUT 0.3 and 0.9 V | | 0.029 | 0.045 | 1 | % | model and extracted array | model_midscale |
| Area | drawn array with its switches | | 144,299 | | | um2 | layout | idac8_array.area_um2 |
| Logic setup slack | after routing, slow and fast corners, 5 % derate | 17.71 | | | at least 0 | ns | flow | logic_setup_slack |
| Logic hold slack | after routing, slow and fast corners, 5 % derate | 0.228 | | | at least 0 | ns | flow | logic_hold_slack |
| Routing violations | DRC and antenna, after the flow | | | 0 | 0 | | flow | logic_violations |
| Logic testbench | self-checking, failures, Icarus | | | 0 | 0 | | RTL | logic_bench |
| Reset | outputs still unknown after reset, Icarus | | | 0 | 0 | | RTL | logic_reset |

- Resolution is the design's. The LSB is the full-scale row's figure over 255.
- The two full-scale rows agree to the printed digits. At code 255 both testbenches hold the switch gates at their DC levels and solve the same bias block and extracted array.
- The mismatch figures (DNL, and the INL and full scale of the samples) come from ten fixed-seed samples at each corner. One seed gives nearly the same pattern at every corner. Samples 3 and 10 have the largest DNL at every corner and lie within 0.002 LSB of each other, with sample 3 ahead at tt and sample 10 at ss_cold.
- INL of the nominal runs stays below 0.002 LSB, so the INL of the samples is set by mismatch. The largest INL of a sample is the bow of sample 9, which dips below the line around midscale.
- The cascode margin is the cascode's VSD less its Vdsat in the trough of the 50 mV ripple, and it bounds the output compliance at 0.9 V. At the crossing of the fast process, 85 C and VDDA 1.71 V with high resistors it is 63 mV with IOUT at 0.9 V (`tclsh crossings/run.tcl -bench ripple ff_hot_low_vdda` on the circuit of commit a67933a, extracted array).
- VBP tracking is VBP's 1 MHz amplitude relative to VDDA. Its limit of 0.06 mV is the project's own.
- Every row is met in this run, and no row is open.
- The model rows compare the Verilog-A model with the transistors at code 255 and code 128 (doc/model.md).
- The area is that of the drawn array and its switch row. The bias block, holder, drivers and logic are not drawn yet.
- The logic's timing comes from the OpenROAD flow on the routed block (doc/logic.md).

## Typical curves

The curves are drawn by `make plots RUN=build/signoff/idac8` from the same CI run as the table (doc/plots.tcl, which needs gnuplot). Each names its corner, output voltage and mismatch sample. The same command prints every figure of the characteristics table from that run, so the table can follow a new run.

![DNL and INL against code](datasheet_linearity.png)

DNL and INL of the worst mismatch sample at tt and at any other corner, extracted array, IOUT at 0.9 V. The upper plot shows the samples with the largest DNL and the lower plot those with the largest INL.

![Full scale at each corner](datasheet_full_scale.png)

Full scale at each corner, on the whole circuit and on the extracted array with the bias block at both output voltages, with the range of the ten mismatch samples at 0.9 V. The dashed lines are the limits of 1.275 mA within 3 %.

![Step from code 0 to 255](datasheet_step.png)

Output current after a step from code 0 to 255 at tt and at the slowest corner, extracted array, into the driver input model. In this run tt is itself the slowest corner, so both curves are the same. The lower plot shows the error from the final value with the 1 LSB band.

![Output ripple for 50 mV at 1 MHz on VDDA](datasheet_ripple.png)

Output current at full scale with 50 mV of ripple at 1 MHz on VDDA, at the worst corner and output voltage. The blue curve is the whole circuit, and the red curve the extracted array with the bias block alone.

## Tester procedure

In test mode each rising STROBE edge moves one unary segment from its place at IOUT or DUMP to ITEST, counting from U0 to U14 and then back to none. The segments that are not selected follow CODE. The tester therefore reads a segment twice, once at ITEST and once as the step it leaves at IOUT, and both must agree. The binary segments have no test path and are checked by their codes at IOUT.

### Pin conditions

- VDDA and VDDD anywhere within their range, IREF at 5 uA.
- IOUT held between 0.3 V and 0.9 V. The testbench uses the driver input model, which puts IOUT at 0.6 V to 0.86 V.
- ITEST held at 0.6 V through 1 kOhm. The selected segment's 80 uA lifts the pin to about 0.68 V.
- RST_N high, and STROBE low before TEST_EN is asserted.

ITEST may sit anywhere from 0.3 V to 0.9 V, whatever the voltage of IOUT, in test mode and out of it. Each test path is two switches back to back, so it blocks whichever side is higher. The IOUT shift and ITEST leakage rows of the table show this with the pin at 0.9 V and IOUT at 0.3 V, the case that forward-biases a single switch's drain. The selected segment itself reads lower with the pin at 0.9 V than at 0.6 V (the selected segment shift row), because its stack loses headroom. We therefore hold ITEST near 0.6 V, which is how the test-read limit was verified.

### Sequence

Before the sequence the supplies must have been up for the power-up time above. The LSB is taken from the readings at code 0 and code 255, as (I255 - I0)/255.

| Step | CODE | TEST_EN | STROBE | Read | Expected |
|---|---|---|---|---|---|
| 1 | 0, then 255 | low | low | IOUT at the end of each 2 us hold | I0 and I255 |
| 2 | 112, then 240 | low | low | IOUT at the end of each 2 us hold | I112 and I240, the references |
| 3 | 112 | high | low | | no segment selected |
| 4 | 112 | high | rising edges 1 to 7 | ITEST and IOUT after each edge | U0 to U6 in turn at ITEST, IOUT at I112 less that segment |
| 5 | 240 | high | rising edges 8 to 15 | ITEST and IOUT after each edge | U7 to U14 in turn at ITEST, IOUT at I240 less that segment |
| 6 | 240 | low | low | IOUT | I240, ITEST at zero |

At code 112 segments U0 to U6 are on and the rest are off, and at code 240 all fifteen are on, so every selected segment was on before its edge. In the testbench CODE changes half a strobe period before an edge, TEST_EN rises 0.2 us after CODE is set to 112 and 0.3 us before the first edge, and the edges come 1 us apart with STROBE high for 50 ns. TEST_EN low or RST_N low clears the selection at once, without an edge.

Each reading averages ITEST and IOUT from 280 ns to 480 ns after the rising edge. The pin's own time constant is 20 ns (1 kOhm with 20 pF), so a shorter wait may do, but it has not been characterised. A tester that reads only some segments may step past the others at the full strobe rate, and must then wait as above before each reading.

### Limits

A segment passes when every check below holds, with the LSB from step 1.

| Check | Expected | Limit | Row |
|---|---|---|---|
| ITEST after the edge | 16 LSB, about 80 uA | within 1 LSB | test_select |
| IOUT after the edge | the code less 16 LSB | within 1 LSB | test_select |
| ITEST against the step, I(code) less IOUT after the edge | equal | within 0.1 LSB | test_read |

The test_read limit holds with the pin near 0.6 V and with the references of step 2 read in the same power-up. IOUT still creeps up slowly after the first code as VBP settles, and that creep is most of the test-read figure (doc/ripple.md, Extracted array).

### Faults

| Fault | ITEST after the edge | IOUT after the edge | Failing check |
|---|---|---|---|
| open units in the segment | 1 LSB low for each open unit | drops by the same amount | test_select, from two open units |
| out or dump switch stuck on | low, since part of the segment stays where it was | drops by the same amount | test_select |
| test path open | near zero | drops by 16 LSB | test_read and test_select |
| another segment's test path stuck on | high by the leak at every edge, and not zero in steps 3 and 6 | low by the leak in every reading | test_read |
| counter that skips a count, or select lines out of order | 16 LSB | stays at I112 on an edge from 1 to 7 that selects U7 to U14 | test_select |

A segment with one open unit reads 15 LSB, on the test_select limit, and its step at IOUT agrees with it. A test program that must catch a single unit needs a tighter limit on ITEST. The DNL row shows how far good segments spread. Open units also show at IOUT in normal operation, as a short step at that segment's thermometer transition, which tells them apart from a stuck switch.

Two segments swapped within U0 to U6, or within U7 to U14, read like good ones, because both are on at the code in use and carry the same nominal current. The place of each segment in the array is in doc/layout.md (Segment placement).

### Strobe timing

STROBE may run at up to 10 MHz, a 100 ns period. The counter clocks on the rising edge, and TEST_EN low or RST_N low clears it asynchronously. The testbench strobes at 1 MHz.

The flow signed off the routed logic with STROBE as a 100 ns clock and at most 20 ns from CODE to every enable, at the slow and fast corners with 5 % derate (doc/logic.md). The worst setup slack is 17.71 ns and the worst hold slack 0.228 ns, with no routing violations (CI run of commit 7d72021, routed layout).
