IDAC8 output ripple at full scale for 50 mV at 1 MHz on VDDA

.param vout=0.9

.include netlist/idac8.spice
.include netlist/idac8_array.spice
.include netlist/idac8_drivers.spice
.include logic/idac8_logic.spice
.include build/spice/idac8_unit.spice

* SUPPLIES
VDDA VDDA 0 SIN({vdd} 50m 1MEG)
VDDD VDDD 0 {vddd}
VBENCH BENCH 0 {vddd}

* REFERENCE
IREF 0 IREF 5u
RREF IREF 0 1G
CREF IREF 0 1p

* LOADS
VOUT IOUT 0 {vout}
RTEST ITEST TESTER 1k
VTESTER TESTER 0 0.6
CTEST ITEST 0 20p

* CODE 255
XBUF0 BENCH 0 0 BENCH BENCH CODE0 sky130_fd_sc_hd__buf_2
XBUF1 BENCH 0 0 BENCH BENCH CODE1 sky130_fd_sc_hd__buf_2
XBUF2 BENCH 0 0 BENCH BENCH CODE2 sky130_fd_sc_hd__buf_2
XBUF3 BENCH 0 0 BENCH BENCH CODE3 sky130_fd_sc_hd__buf_2
XBUF4 BENCH 0 0 BENCH BENCH CODE4 sky130_fd_sc_hd__buf_2
XBUF5 BENCH 0 0 BENCH BENCH CODE5 sky130_fd_sc_hd__buf_2
XBUF6 BENCH 0 0 BENCH BENCH CODE6 sky130_fd_sc_hd__buf_2
XBUF7 BENCH 0 0 BENCH BENCH CODE7 sky130_fd_sc_hd__buf_2

* CONTROLS
XBUFTEST 0 0 0 BENCH BENCH TEST_EN sky130_fd_sc_hd__buf_2
XBUFSTROBE 0 0 0 BENCH BENCH STROBE sky130_fd_sc_hd__buf_2
XBUFRESET BENCH 0 0 BENCH BENCH RST_N sky130_fd_sc_hd__buf_2

XDUT VDDA VDDD 0 IREF IOUT ITEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST_EN STROBE RST_N idac8

* CASCODE REPLICA
* The extracted array keeps no names for a unit's inner nodes, so the cascode margin is read
* on a schematic unit whose gates and output follow the array's VBP, VBC and segment 0.
EREPLICA_VBP REPLICA_VBP 0 xdut.xcore.xanalog.vbp 0 1
EREPLICA_VBC REPLICA_VBC 0 xdut.xcore.xanalog.vbc 0 1
EREPLICA_OUT REPLICA_OUT 0 xdut.xcore.xanalog.xarray.segment_u0 0 1
XREPLICA VDDA REPLICA_VBP REPLICA_VBC REPLICA_OUT idac8_unit

* Gear integration, because trapezoidal steps ring on the branch current of a source
* that feeds a capacitor. The counter's flip-flops never clock in this testbench, and
* they misbehave under Gear, so the function testbench keeps the default.
.options method=gear

.control
set num_threads=1
save vout#branch vdda xdut.xcore.xanalog.vbp xreplica.drain replica_out
+ @m.xreplica.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 2n 6u 0 5n
let tracking = xdut.xcore.xanalog.vbp - vdda
let cascode_margin = xreplica.drain - replica_out - abs(@m.xreplica.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
wrdata ripple.dat vout#branch vdda tracking cascode_margin
.endc

.end
