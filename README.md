# IDAC8

IDAC8 is an 8-bit current-steering DAC on SKY130 that sets the reference current of the LED driver in a pulse-oximetry wearable. It sources 0 to 1.275 mA in 5 uA steps into the driver's mirror input, which holds the output between 0.3 V and 0.9 V. Each 5 uA unit is a pfet_01v8_lvt whose source sits on a 50 kOhm res_high_po, so the resistor and not the threshold sets the match, and a pfet_01v8_lvt cascode. The array is segmented 4+4: fifteen unary segments of sixteen units and four binary segments of 1, 2, 4 and 8 units. PMOS switches steer each segment to IOUT, to a dump node held at the output's voltage, or (unary segments only) to the test pin ITEST. The array and its switches are drawn in Magic, and every whole-circuit bench simulates the extracted array. A Verilog-A model stands in for the whole circuit in system simulation.

## Block diagram

```
 IREF --> idac8_bias --VBP, VBC--> idac8_array (drawn): 255 idac8_unit in 19 segments, dummy ring
             |      \--VGATE--+                 |
             +--VBN, VCN--> idac8_holder         idac8_switch (x15), idac8_switch_binary (x4)
                              |   ^              |         |          |
                              v   |              v         v          v
                             DUMP <--------------+        IOUT      ITEST
 CODE[7:0], TEST_EN, STROBE, RST_N --> idac8_logic (VDDD) --enables--> idac8_driver (x15),
                                   idac8_driver_binary (x4) on VDDA and VGATE --53 gate lines--> switches
```

| Block | View | Contents |
|---|---|---|
| idac8_unit | xschem, cells/ | degeneration resistor, source device and cascode of one 5 uA unit |
| idac8_switch, idac8_switch_binary | xschem, cells/ | out and dump switches in a well tied to the segment node; the unary cell adds a test path of two switches back to back |
| idac8_driver, idac8_driver_binary | xschem, cells/ | low-crossing gate drivers, input stages on VDDA and output stages on the gate rail VGATE |
| idac8_bias | xschem, cells/ | cascoded NMOS input mirror, four reference units, VBC generator, decoupling to VDDA, gate rail VGATE |
| idac8_holder | xschem, cells/ | OTA and NMOS sink that hold DUMP at V(IOUT), keep-alive unit |
| idac8_logic | SystemVerilog, logic/ | thermometer decoder, binary pass-through, test-segment counter |
| idac8_array | Magic Tcl, layout/idac8_array.tcl; SPICE written by netlist/array.tcl | the drawn core: 255 units, 69 dummies and the 19 switch cells |
| idac8_drivers | SPICE written by netlist/array.tcl | the 19 drivers and the estimated load of every gate line |
| idac8_analog | SPICE, netlist/idac8.spice | bias, holder and array with the wire loads between them |
| idac8 | SPICE, netlist/idac8.spice | the top level: logic, drivers and idac8_analog |
| idac8 model | Verilog-A, model/idac8.va | the behavioural model, with the pins of the top level (doc/model.md) |

The logic has two netlists from the same source. The whole-circuit benches simulate the gate netlist that logic/synth.tcl writes with Yosys and the typical Liberty, turned into SPICE of the kit's cells (logic/idac8_logic.spice). The OpenROAD flow (flow/) synthesises logic/idac8_logic.sv again, places and routes it, and its timing and routing checks are judged on that routed block. The routed block is in no transistor-level run (doc/logic.md).

## Drawn array

![The drawn array](doc/idac8_array.png)

The array is 18 by 18 unit slots in one n-well, with the switch row along its left edge and a column of n-well on ITEST beside it. Each unary segment takes half of one row and the mirrored half of the row mirrored about the centre, and the binary segments stand in the two centre rows. doc/layout.md describes the floor plan, the wiring and the VDDA mesh.

| Figure | Value | Run |
|---|---|---|
| area, `idac8_array.area_um2` | 144,299 um2 | CI run of commit 7d72021, signoff/idac8_array.toml |
| worst VDDA drop from the pad to a unit's resistor top | 0.661 mV | same run |

## Ports

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDDA | supply | 1.71 to 1.89 V | array, bias, holder, switch drivers |
| VDDD | supply | 1.71 to 1.89 V | logic, independent of VDDA |
| VSS | ground | 0 V | the one ground |
| IREF | current in | 5 uA | reference, sourced into the pin |
| IOUT | current out | 0 to 1.275 mA at 0.3 to 0.9 V | to the LED driver's mirror |
| ITEST | current out | one unary segment, 0.3 to 0.9 V | to the production tester |
| CODE[7:0] | input, VDDD | | DAC code |
| TEST_EN | input, VDDD | | test mode |
| STROBE | input, VDDD | up to 10 MHz | selects the next unary segment on its rising edge |
| RST_N | input, VDDD | | asynchronous reset, active low |

## Results

Every figure below comes from one full CI run of commit 7d72021 (`signoff run` of both configurations, on a clean clone with an empty HOME). Each is the worst over the corners tt, ss_cold, ss_hot and ff_hot and, where the row asks for it, over IOUT at 0.3 V and 0.9 V and ten fixed-seed mismatch samples. Every whole-circuit testbench simulates the drawn array's extraction (capacitance only) with the schematics of the bias, holder, drivers and logic, which are not drawn. The drawn array's own configuration simulates the same extraction with the bias block alone.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| dnl | at most 0.5 LSB | 0.080 LSB | ss_cold, 0.9 V, sample 10 | extracted array | met |
| dnl_stretch | at most 0.25 LSB | 0.080 LSB | ss_cold, 0.9 V, sample 10 | extracted array | met |
| inl | at most 1 LSB | 0.0019 LSB | ss_cold, 0.3 V | extracted array | met |
| full_scale | 1236.75 to 1313.25 uA | 1271.8 to 1282.0 uA | ss_cold 0.9 V, ff_hot 0.3 V | extracted array | met |
| supply_ripple | at most 1.25 uA | 0.92 uA | ss_hot, 0.9 V | extracted array | met |
| supply_current | at most 40 uA | 36.3 uA | tt | extracted array | met |
| settling | at most 500 ns | 18.5 ns | tt | extracted array | met |
| stability | at least 45 deg | 58.6 deg | ff_hot | extracted array | met |
| function_typical | at most 1 LSB | 0.065 LSB | tt | extracted array | met |
| function | at most 1 LSB | 0.073 LSB | ss_hot | extracted array | met |
| model_full_scale | at most 1 % | 0.044 % | ss_cold | model against extracted array | met |
| model_midscale | at most 1 % | 0.045 % | ss_cold | model against extracted array | met |
| logic_bench | 0 failures | 0 | | RTL in Icarus | met |
| logic_reset | 0 unknown outputs | 0 | | RTL in Icarus | met |
| logic_setup_slack | at least 0 ns | 17.71 ns | slow corner | routed logic | met |
| logic_hold_slack | at least 0 ns | 0.228 ns | fast corner | routed logic | met |
| logic_violations | 0 | 0 | | routed logic | met |
| function_full_scale | at most 3 % | 0.39 % | ff_hot | extracted array | met |
| function_zero | at most 1 LSB | 9.7e-5 LSB | ff_hot | extracted array | met |
| test_read | at most 0.1 LSB | 0.042 LSB | ss_hot | extracted array | met |
| test_select | at most 1 LSB | 0.078 LSB | ss_hot | extracted array | met |
| itest_iout_error | at most 0.1 LSB | 0.0014 LSB | ss_hot | extracted array | met |
| itest_leakage | at most 0.1 LSB | 0.0014 LSB | ss_hot | extracted array | met |
| dump_compliance | at least 0 V | 0.053 V | ss_hot | extracted array | met |
| cascode_margin | at least 50 mV | 112 mV | ss_hot, 0.9 V | extracted array | met |
| vbp_tracking | at most 0.06 mV | 0.047 mV | ss_hot, 0.9 V | extracted array | met |
| array_full_scale | 1236.75 to 1313.25 uA | 1271.8 to 1282.0 uA | ss_cold 0.9 V, ff_hot 0.3 V | extracted array with the bias block | met |
| array_supply_ripple | at most 1.25 uA | 0.89 uA | ss_hot, 0.9 V | extracted array with the bias block | met |
| array_vbp_tracking | at most 0.06 mV | 0.047 mV | ss_hot, 0.9 V | extracted array with the bias block | met |
| vdda_drop | at most 1 mV | 0.661 mV | tt | drawn VDDA metal | met |

- Rows from function_full_scale down are the project's own, set in the two configurations from the plan and its review.
- Both configurations end SIGNOFF PASS, and signoff/pending is empty.
- The four planted faults are caught: the holder's Miller capacitor moved onto IOUT (stability), the thermometer off by one (logic_bench), the reference cells left at the old resistor length (full_scale, a fault that moves the model's unit current) and a binary unit drawn in the wrong segment (LVS of the drawn array).
- The CI run took 25 minutes on 8 cores and 134 CPU-minutes, while two crossing runs shared the machine (doc/linearity.md, CI time).

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | pins, operating conditions, electrical characteristics, curves and the tester procedure |
| doc/linearity.md | the linearity testbench, its gate levels, tolerance, convergence and CI time |
| doc/ripple.md | the supply ripple's paths, the gate rail and VBP tracking |
| doc/layout.md | the drawn array's floor plan, wiring and VDDA mesh |
| doc/crossings.md | the shortest testbenches at the range crossings outside the sign-off corners |
| doc/model.md | the Verilog-A model, its characterisation and the linearity record |
| doc/logic.md | the logic, its testbench, reset test and routed flow |
| doc/design_review.rst | each fault found in the plan or the design, with its fix and the run that covers it |
| doc/failures.md | each design failure met here, with its cause and fix |

## Commands

| Command | What it does |
|---|---|
| `make netlists layout` | builds every netlist, the compiled model and the drawn array from source |
| `make signoff` | builds every netlist from source and runs the sign-off on signoff/idac8.toml |
| `signoff run signoff/idac8_array.toml` | signs off the drawn array alone: DRC, LVS, extraction, full scale and the VDDA drop |
| `make test` | runs the tests of the measurement scripts, closing with `N passed, N failed` |
| `make logic-test` | runs the logic testbench and reset test in Icarus |
| `make flow` | runs the stock OpenROAD flow on the logic and times it at the slow and fast corners |
| `make crossings` | runs the shortest testbenches at the range crossings outside CI (doc/crossings.md) |
| `make gear` | runs the logic alone under both integration methods (doc/failures.md, Logic) |
| `make record` | runs the model over 1,000 fixed-seed mismatch sets outside CI (doc/model.md) |
| `make plots RUN=build/signoff/idac8` | redraws the datasheet's curves from a sign-off run and prints the figures of its table |

The project needs the `signoff` tool, which runs the benches at every corner and judges each figure against the specification's table. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the open list in signoff/pending, which CI prints.

Other tools used: ngspice, xschem, Yosys with read_slang, OpenVAF, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, Tcl, and the SKY130 kit under `$PDK_ROOT`. `make plots` needs gnuplot, and `make record` installs matplotlib from PyPI into a virtual environment under build/.
