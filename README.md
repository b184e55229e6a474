# IDAC8

IDAC8 is an 8-bit current-steering DAC on SKY130 that sets the reference current of the LED driver in a pulse-oximetry wearable. It sources 0 to 1.275 mA in 5 uA steps into the driver's mirror input, which holds the output between 0.3 V and 0.9 V. Each 5 uA unit is a pfet_01v8_lvt whose source sits on a 60 kOhm res_high_po, so the resistor and not the threshold sets the match, and a pfet_01v8_lvt cascode. The array is segmented 4+4: fifteen unary segments of sixteen units and four binary segments of 1, 2, 4 and 8 units. PMOS switches steer each segment to IOUT, to a dump node held at the output's voltage, or (unary segments only) to the test pin ITEST.

## Block diagram

```
 IREF --> idac8_bias --VBP, VBC--> idac8_array: 255 idac8_unit in 19 segments
             |                         |
             +--VBN, VCN--> idac8_holder      idac8_switch (x15), idac8_switch_binary (x4)
                              |   ^            |         |          |
                              v   |            v         v          v
                             DUMP <------------+        IOUT      ITEST
 CODE[7:0], TEST_EN, STROBE, RST_N --> idac8_logic (VDDD) --enables--> switch drivers (VDDA)
```

| Block | View | Contents |
|---|---|---|
| idac8_unit | xschem, cells/ | degeneration resistor, source device and cascode of one 5 uA unit |
| idac8_switch, idac8_switch_binary | xschem, cells/ | segment switches in a well tied to the segment node, low-crossing drivers on VDDA |
| idac8_bias | xschem, cells/ | cascoded NMOS input mirror, reference cell, VBC generator, decoupling to VDDA |
| idac8_holder | xschem, cells/ | OTA and NMOS sink that hold DUMP at V(IOUT), keep-alive unit |
| idac8_logic | SystemVerilog, logic/ | thermometer decoder, binary pass-through, test-segment counter |
| idac8_array | SPICE written by netlist/array.tcl | 255 units, one instance each, and the 19 switch cells |
| idac8 | SPICE, netlist/idac8.spice | the top level |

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

RESULTS

## Commands

| Command | What it does |
|---|---|
| `make signoff` | builds every netlist from source and runs the sign-off on signoff/idac8.toml |
| `make test` | runs the tests of the measurement scripts, closing with `N passed, N failed` |

The project needs the `signoff` tool, which runs the benches at every corner and judges each figure against the specification's table. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the open list in signoff/pending, which CI prints.

Other tools used: ngspice, xschem, Yosys with read_slang, Tcl, and the SKY130 kit under `$PDK_ROOT`.
