# IDAC8

IDAC8 is an 8-bit current-steering DAC on SKY130 that sets the reference current of the LED driver in a pulse-oximetry wearable. It sources 0 to 1.275 mA in 5 uA steps into the driver's mirror input, which holds the output between 0.3 V and 0.9 V. Each 5 uA unit is a pfet_01v8_lvt whose source sits on a 60 kOhm res_high_po, so the resistor and not the threshold sets the match, and a pfet_01v8_lvt cascode. The array is segmented 4+4: fifteen unary segments of sixteen units and four binary segments of 1, 2, 4 and 8 units. PMOS switches steer each segment to IOUT, to a dump node held at the output's voltage, or (unary segments only) to the test pin ITEST. The array and its switches are drawn in Magic, and every whole-circuit bench simulates the extracted array.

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
| idac8_bias | xschem, cells/ | cascoded NMOS input mirror, reference cell, VBC generator, decoupling to VDDA, gate rail VGATE |
| idac8_holder | xschem, cells/ | OTA and NMOS sink that hold DUMP at V(IOUT), keep-alive unit |
| idac8_logic | SystemVerilog, logic/ | thermometer decoder, binary pass-through, test-segment counter |
| idac8_array | Magic Tcl, layout/idac8_array.tcl; SPICE written by netlist/array.tcl | the drawn core: 255 units, 69 dummies and the 19 switch cells |
| idac8_drivers | SPICE written by netlist/array.tcl | the 19 drivers and the estimated load of every gate line |
| idac8 | SPICE, netlist/idac8.spice | the top level |

## Drawn array

![The drawn array](doc/idac8_array.png)

The array is 18 by 18 unit slots in one n-well, with the switch row along its left edge and a column of n-well on ITEST beside it. Each unary segment takes half of one row and the mirrored half of the row mirrored about the centre, and the binary segments stand in the two centre rows. doc/layout.md describes the floor plan, the wiring and the VDDA mesh.

| Figure | Value | Run |
|---|---|---|
| area, `idac8_array.area_um2` | 144,299 um2 | sign-off run of signoff/idac8_array.toml, commit e9ab819 |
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

Every figure below comes from one full sign-off run (`signoff run signoff/idac8.toml`) of commit 1a5e324, on the schematic netlists, with nothing extracted. Each is the worst over the corners tt, ss_cold, ss_hot and ff_hot and, where the row asks for it, over IOUT at 0.3 V and 0.9 V and ten fixed-seed mismatch samples.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| dnl | at most 0.5 LSB | 0.16 LSB | ss_cold, 0.9 V, sample 2 | met |
| dnl_stretch | at most 0.25 LSB | 0.16 LSB | ss_cold, 0.9 V, sample 2 | met |
| inl | at most 1 LSB | 0.078 LSB | ss_cold, 0.3 V | met |
| full_scale | 1236.75 to 1313.25 uA | 1272.6 to 1279.9 uA | ss_cold 0.9 V, ff_hot 0.3 V | met |
| supply_ripple | at most 1.25 uA | 1.10 uA | ss_hot, 0.9 V | met |
| supply_current | at most 40 uA | 26.3 uA | tt | met |
| settling | at most 500 ns | 10.9 ns | ss_hot | met |
| stability | at least 45 deg | 59.7 deg | ff_hot, code 255, 0.3 V | met |
| function_typical | at most 1 LSB | 0.059 LSB | tt | met |
| function | at most 1 LSB | 0.071 LSB | ss_hot | met |
| function_full_scale | at most 3 % | 0.25 % | ff_hot | met |
| function_zero | at most 1 LSB | 1.3e-6 LSB | ff_hot | met |
| test_read | at most 0.1 LSB | 0.047 LSB | ss_hot | met |
| test_select | at most 1 LSB | 0.080 LSB | ss_hot | met |
| dump_compliance | at least 0 V | 0.049 V | ss_hot | met |
| vbp_tracking | at most 0.06 mV | 0.066 mV | ss_hot, 0.9 V | open |
| cascode_margin | at least 50 mV | 59 mV | ss_hot, 0.9 V | met |
| model_full_scale, model_midscale | | no model yet | | open |
| logic_bench, logic_reset | | no logic bench yet | | open |
| logic_setup_slack, logic_hold_slack, logic_violations | | no flow yet | | open |

- Rows function_full_scale to cascode_margin are the project's own, set in signoff/idac8.toml from the plan and its review.
- Every open row stands in signoff/pending with its reason.
- The specification judges dnl and supply_ripple on the extracted array, which is not drawn yet, so those two figures are schematic figures too.

The same run prints the figures that the plan's review asks for.

| Finding | Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| R1 | VBP less its sink's compliance | 537 mV | 258 mV | 361 mV | 834 mV |
| R1 | VBC less its sink's compliance | 398 mV | 144 mV | 210 mV | 669 mV |
| R7 | IREF copy error of the input mirror | 0.005 % | -0.032 % | -0.011 % | 0.12 % |
| R7 | full scale over the mismatch samples | 1256 to 1289 uA | 1252 to 1288 uA | 1256 to 1287 uA | 1261 to 1291 uA |
| R6 | 255 to 0 settling time | 13.4 ns | 11.8 ns | 18.2 ns | 13.9 ns |
| R6 | 255 to 128 settling time | 15.4 ns | 14.2 ns | 20.5 ns | 16.8 ns |
| R6 | DUMP's peak below VDDA less 0.7 V | 110 mV | 50 mV | 49 mV | 218 mV |
| R2, R3 | MC's VSD less Vdsat in the ripple trough, 0.9 V | 214 mV | 151 mV | 59 mV | 271 mV |
| R4 | VBP's 1 MHz amplitude relative to VDDA, 0.9 V | 0.044 mV | 0.050 mV | 0.066 mV | 0.043 mV |
| R5 | phase margin, code 255, 0.3 V | 65 deg | 73 deg | 63 deg | 60 deg |

## Commands

| Command | What it does |
|---|---|
| `make netlists layout` | builds every netlist and the drawn array from source |
| `make signoff` | builds every netlist from source and runs the sign-off on signoff/idac8.toml |
| `signoff run signoff/idac8_array.toml` | signs off the drawn array alone: DRC, LVS, extraction, full scale and the VDDA drop |
| `make test` | runs the tests of the measurement scripts, closing with `N passed, N failed` |
| `make crossings` | runs the shortest testbenches at the range crossings outside CI (doc/crossings.md) |
| `make gear` | runs the logic alone under both integration methods (doc/failures.md, Logic) |

The project needs the `signoff` tool, which runs the benches at every corner and judges each figure against the specification's table. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the open list in signoff/pending, which CI prints.

Other tools used: ngspice, xschem, Yosys with read_slang, Magic, Netgen, KLayout, Tcl, and the SKY130 kit under `$PDK_ROOT`.
