# Logic

idac8_logic (logic/idac8_logic.sv) decodes CODE[7:4] into fifteen thermometer enables and passes CODE[3:0] to the binary segments. In test mode a four-bit counter advances on every rising STROBE, selects unary segments 1 to 15 in turn and then wraps to none. The selected segment is steered to ITEST whatever the code, while the others follow CODE. TEST_EN low or RST_N low clears the counter at once, without waiting for a strobe.

| Port | Direction | Function |
|---|---|---|
| code[7:0] | input | DAC code |
| test_en | input | test mode, clears the counter when low |
| strobe | input | advances the counter on its rising edge |
| rst_n | input | asynchronous reset, active low |
| unary_on[14:0] | output | unary segment i to IOUT, high while CODE[7:4] > i and the segment is not selected |
| unary_select[14:0] | output | unary segment i to ITEST, high while the counter reads i + 1 |
| binary_on[3:0] | output | CODE[3:0] |

## Testbench

logic/idac8_logic_tb.sv runs in Icarus (`iverilog -g2012`) on the RTL alone, and `make logic-test` or the sign-off bench `logic` (benches/logic.tcl) compiles and runs it in well under a second. The bench keeps its own count of the selected segment from the inputs it drives and forms every expected output from that count and CODE, with a shifted mask for the thermometer in place of the RTL's comparison. Every output is compared after each input change, about 11,800 times in all, and each mismatch counts as one failure. The sequence is:

- every code with test mode off, and a strobe that must not count
- test mode entered at code 0x93, then every code at each of the sixteen counter states through 17 strobes, so the wrap to none is crossed
- test mode left and entered mid-count at every count from 1 to 15, with a new code each time
- strobes with test mode off and with RST_N asserted
- reset at every count, and RST_N asserted while STROBE is high
- 4,000 random steps from a fixed seed, each a new code, a strobe, a change of TEST_EN or a reset pulse

The bench prints `failures` (row logic_bench) and `reset_unknowns` (row logic_reset). The script fails if Icarus does not compile or finish the bench, or if a count is missing or printed twice.

## Reset test

The same run starts with every input unknown. RST_N is asserted 1 ns in, while CODE, TEST_EN and STROBE are still x, and STROBE is then driven high, low and back to x. The selection outputs must be known at each of these steps. Once CODE, TEST_EN and STROBE are driven inside the reset, every output must be known. The same steps repeat from each of the sixteen counter states later in the run. Each unknown (x or z) output bit counts once in `reset_unknowns`. unary_on and binary_on follow CODE, so they are only required to be known once CODE is.

## Flow

flow/run.tcl (`make flow`, or the sign-off bench `flow` through benches/flow.tcl) runs the kit's stock OpenROAD-flow-scripts from `$FLOW_HOME` on logic/idac8_logic.sv, with flow/config.mk and the SDC flow/idac8_logic.sdc. Its work folder is build/flow, emptied at the start of every run. The flow's `make lvs` fails as installed and is not used. A run takes about one minute on one thread.

| Setting | Value |
|---|---|
| platform | sky130hd, Yosys with the slang front end |
| die, core | 80 by 80 um, core 60 by 60 um, placement density 0.4 |
| corners | slow sky130_fd_sc_hd__ss_100C_1v60, fast sky130_fd_sc_hd__ff_n40C_1v95 |
| hold margin | 0.1 ns |
| timing repair after the tree | SKIP_CTS_REPAIR_TIMING = 1, and flow/post_cts.tcl reads the SDC again with the clock propagated, repairs and legalises |
| threads | NUM_CORES = 1 |

| Constraint | Value |
|---|---|
| STROBE clock | 100 ns |
| input and output delay | 0 ns from STROBE |
| CODE, TEST_EN and RST_N to any output | at most 20 ns |
| derate | 0.95 early, 1.05 late, cells and nets |
| input drive, output load | sky130_fd_sc_hd__buf_2, 20 fF |

After the flow, flow/sta.tcl times the routed database with its SPEF once at each corner, with the SDC read again and the clock propagated. The setup and hold figures are the worst over the two corners, and recovery and removal count with them. Violations are the detailed router's count after its last pass plus the nets that `check_antennas` reports. A corner where `check_setup` finds an unconstrained or unclocked path fails the bench.

The flow bench also runs the logic testbench in Icarus on the routed netlist (6_final.v) with the kit's functional cell models, which carry no delays. Any failure or unknown output there fails the bench. A copy of the routed netlist of commit 3fe805c with two outputs swapped read 1,254 failures in that testbench.

We keep the input delays at 0 ns, so a release of RST_N or TEST_EN at the same instant as a strobe is held to the removal check. The flow meets it by delaying the clear net, which sets the hold figure (test_en to the counter at the fast corner).

## Netlists

The flow synthesises logic/idac8_logic.sv itself and routes that netlist (1_2_yosys.v, then 6_final.odb with its port buffers, hold buffers and clock tree). The whole-circuit testbenches simulate a different gate netlist of the same source, the one logic/synth.tcl writes with the typical Liberty, turned into SPICE by logic/spice.tcl (logic/idac8_logic.spice). The routed layout is not part of any transistor-level run.

## Results

| Row | Limit | Figure | Run |
|---|---|---|---|
| logic_bench | at most 0 | 0 failures in about 11,800 checks | `signoff sim` of the bench logic, commit 1742292, RTL |
| logic_reset | at most 0 | 0 unknown output bits | same run |
| logic_setup_slack | at least 0 ns | 17.71 ns (slow, CODE to unary_on against 20 ns), 19.23 ns at fast | `signoff sim` of the bench flow, commit 1742292, routed layout |
| logic_hold_slack | at least 0 ns | 0.228 ns (fast, removal of test_en), 0.540 ns at slow | same run |
| logic_violations | at most 0 | 0 routing and 0 antenna | same run |

The routed block has 103 cells besides taps and fill, 42 of them buffers placed by timing repair, and the flow reports 971 um2 of cell area, 28 % of the core. The flow's own final report gave a worst setup slack of 17.71 ns, equal to the slow corner's figure above.

The fault thermometer_off_by_one (tests/faults/thermometer_off_by_one.patch) turns the thermometer's > into >=. The logic bench reads 10,716 failures with it, in a `signoff run --only faults` of a scratch copy of commit 1742292 whose configuration lists only this fault.
