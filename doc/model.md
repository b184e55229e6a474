# Verilog-A model

The model stands for the whole top level in one Verilog-A module, idac8_model in model/idac8.va, which OpenVAF compiles to build/model/idac8.osdi during `make netlists`. The subcircuit idac8 in model/idac8.spice wraps it with the pins of the transistor top level, so a testbench takes the model by including that file in place of the netlists.

Each segment sources its units' current plus its own mismatch offset, less its output conductance times the distance of IOUT from the voltage at which the unit current was taken. The current of every segment scales with the reference pin, which is a resistor to VSS that passes the reference current at the characterised pin voltage.

    I(segment) = (units x unit_current + offset) x V(IREF) / reference_voltage - conductance x (V(IOUT) - characterised_output)

An enabled segment goes to IOUT. A dumped one goes to VSS, because the holder sinks it and keeps DUMP at V(IOUT), so its drain sits where it would on IOUT and the same expression holds. The upper four code bits enable the unary segments as a thermometer (segment k while the upper nibble is above k), and the lower four enable the binary segments of 1, 2, 4 and 8 units. Each CODE pin is high above code_threshold. The model is continuous in time and uses no event functions.

## Pins

| Pin | In the model |
|---|---|
| VDDA | sources every segment's current |
| VDDD, TEST_EN, STROBE, RST_N, ITEST | not used, no current |
| VSS | returns the dumped current and the reference pin's current |
| IREF | resistor to VSS, reference_voltage / reference_current |
| IOUT | sum of the enabled segments |
| CODE0 to CODE7 | read against code_threshold |

## Parameters

The corner figures are model parameters and the offsets are instance parameters. The values below come from the model testbench at each corner in the CI run of commit 7d72021 (extracted array, see Characterisation).

| Parameter | Unit | Meaning | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| unit_current | uA | full-scale current of the bias and array over 255, IOUT at 0.6 V | 5.00586 | 4.99299 | 4.99870 | 5.02413 |
| reference_current | uA | current into IREF at which unit_current holds | 4.99905 | 4.99900 | 4.99903 | 4.99912 |
| reference_voltage | V | IREF pin at that current | 0.9455 | 1.0038 | 0.9746 | 0.8826 |
| characterised_output | V | IOUT at which unit_current holds | 0.6 | 0.6 | 0.6 | 0.6 |
| conductance_unary | nS | one unary segment with its switch, IOUT 0.3 V to 0.9 V | 207.6 | 180.1 | 232.0 | 216.3 |
| conductance_b0 | nS | binary segment of 1 unit | 15.29 | 14.12 | 16.70 | 14.57 |
| conductance_b1 | nS | binary segment of 2 units | 29.29 | 26.35 | 32.11 | 28.74 |
| conductance_b2 | nS | binary segment of 4 units | 55.47 | 48.81 | 61.16 | 56.14 |
| conductance_b3 | nS | binary segment of 8 units | 103.8 | 89.99 | 115.9 | 108.1 |
| code_threshold | V | CODE input threshold | 0.9 | 0.9 | 0.9 | 0.9 |
| offset_u0 to offset_u14, offset_b0 to offset_b3 | A | each segment's current error | 0 | 0 | 0 | 0 |
| unit spread (record only) | % | sigma over mean of 255 units | 0.571 | 0.579 | 0.544 | 0.566 |

The testbench's reference is 5 uA with 1 GOhm across the pin, so reference_current is the source less what that resistor draws at the pin voltage.

## Characterisation

The model testbench (benches/model.tcl, bench `model`) runs at the corner that sign-off gives it and builds every deck from the sign-off header. The full-scale deck and the two comparison decks use the drawn array's extraction (flat, capacitance only) with the schematics of the other blocks. The spread and conductance decks use the schematics of the unit and switch cells, because they need each unit or segment on its own output. Its switch gates are tied to VSS where a driver holds a gate on and to the gate rail VGATE where it holds it off, which is exact in DC. Every deck runs at reltol 1e-5, and ngspice prints each figure to ten digits.

- The bias block with the whole array at full scale, IOUT and DUMP held at 0.6 V, gives the full-scale current and so unit_current, and the IREF pin voltage.
- The bias block with one unary segment and the four binary segments, each with its own switch cell and its own output, gives each segment's conductance from its currents with IOUT at 0.3 V and at 0.9 V.
- The bias block with 255 units, each on its own output and each drawing its own mismatch, gives the unit spread. The sign-off run of this testbench has no mismatch sample, so this deck switches the kit's mismatch on itself, with the header's fixed seed. We take the spread as sigma over the mean of the 255 units. The mean itself is not used, because it also carries the bias block's own mismatch draw (5.082 uA at tt).
- The analog core (idac8_analog) at code 255 and code 128, with IOUT at 0.3 V and at 0.9 V, gives the transistor currents.
- The model, with the parameters above and no offsets, runs at the same codes and voltages.

The testbench prints full_scale_error_pct and midscale_error_pct as the larger error of the two output voltages. The table below comes from the CI run of commit 7d72021, extracted array.

| Corner | Code 255 at 0.3 V, model and transistors | Code 255 at 0.9 V | Code 128 at 0.3 V | Code 128 at 0.9 V | Full-scale error | Midscale error |
|---|---|---|---|---|---|---|
| tt | 1277.489, 1277.119 uA | 1275.498, 1275.135 uA | 641.248, 641.060 uA | 640.251, 640.067 uA | 0.029 % | 0.029 % |
| ss_cold | 1274.077, 1273.512 uA | 1272.348, 1271.791 uA | 639.535, 639.248 uA | 638.671, 638.387 uA | 0.044 % | 0.045 % |
| ss_hot | 1275.780, 1275.331 uA | 1273.556, 1273.114 uA | 640.390, 640.162 uA | 639.277, 639.051 uA | 0.035 % | 0.036 % |
| ff_hot | 1282.187, 1281.986 uA | 1280.116, 1279.926 uA | 643.607, 643.504 uA | 642.569, 642.472 uA | 0.016 % | 0.016 % |

The rows model_full_scale and model_midscale allow 1 %. At 0.6 V the model and the transistors agreed to within 2 nA at both codes in the tt decks of commit f869164 rerun with IOUT at 0.6 V (schematic), since unit_current comes from the same bias and array. The errors above come from the conductance, which is a straight line through the currents at 0.3 V and 0.9 V while the transistors' output current bends between them. At tt the full-scale deck gives 1276.493 uA at 0.6 V, so against the core's currents at 0.3 V and 0.9 V the output conductance at full scale is 2.1 uS below 0.6 V and 4.5 uS above it (CI run of commit 7d72021, extracted array). The comparison therefore checks the holder, the segment weights and the assembly of the core against the blocks, and the conductance against the transistors.

## Planted fault

The fault reference_resistor_long leaves the four reference cells in the bias block at the 59 um of the old 60 kOhm resistor, while every unit of the array has 50 kOhm. The units then carry about 15 % more than the reference sets. The model follows, because unit_current is taken from the bias and the drawn array together, so the model rows stay met and the fault is caught by full_scale. In a patched copy of commit a67933a the linearity testbench read 1464.3 uA and 1469.9 uA at ss_hot with IOUT at 0.9 V and 0.3 V, against at most 1313.25 uA (`signoff sim`, extracted array).

## Linearity record

The model ran 1000 mismatch sets at tt with IOUT at 0.9 V (`make record` at commit 08523a7, model). Each segment's offset is drawn from the unit spread of 0.573 % that the model testbench measured over 255 units at tt, and the seed is 1. Each figure below is the largest magnitude over all codes in one set, endpoint fit.

| Figure | Median (LSB) | 99th percentile (LSB) | Worst (LSB) | Most frequent worst code | Yield at 0.5 LSB | Yield at 0.25 LSB |
|---|---|---|---|---|---|---|
| DNL | 0.057 | 0.110 | 0.143 | 128 (78 sets) | 100.0 % | 100.0 % |
| INL | 0.078 | 0.142 | 0.163 | 75 (11 sets) | 100.0 % | 100.0 % |

![Largest DNL and INL of each mismatch set](model_linearity.png)

## Against the transistor sweeps

The linearity testbench sweeps the transistors with ten fixed-seed mismatch samples at each corner. In the CI run of commit 7d72021 (extracted array, IOUT at 0.9 V) its largest DNL was 0.080 LSB, at ss_cold in sample 10. At tt the largest was 0.079 LSB, in sample 3.

Of the record's 1000 sets, 868 have a smaller DNL than that, so it lies at the 87th percentile, well below the record's worst of 0.143 LSB. If the ten samples were independent draws from the record's distribution, the largest of them would reach this level about three times in four. The sweep therefore sits well within the model's distribution. Note that one seed gives nearly the same pattern at every corner, so the forty runs are close to ten draws and not forty.

## Limits of the model

- Test mode is not modelled, so ITEST carries nothing and every unary segment follows the code.
- The segment currents do not follow VDDA, so the model shows no supply ripple and no headroom loss.
- The model has no dynamics. A code step moves IOUT at once, and there is no settling or glitch.
- The holder's offset and loop are not modelled, since they only move the dumped cells' drains.
