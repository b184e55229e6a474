IDAC8 drawn array at full scale for 50 mV at 1 MHz on VDDA, biased by the bias block

.param vout=0.9

.include build/spice/idac8_bias.spice
.include build/spice/idac8_unit.spice

* SUPPLY AND REFERENCE
VDDA VDDA 0 SIN({vdd} 50m 1MEG)
IREF 0 IREF 5u
RREF IREF 0 1G
CREF IREF 0 1p
XBIAS VDDA 0 IREF VBP VBC VBN VCN VGATE idac8_bias

* OUTPUTS
VOUT IOUT 0 {vout}
VDUMP DUMP 0 {vout}
RTEST ITEST TESTER 1k
VTESTER TESTER 0 0.6

* GATES
* Every out gate low and every dump and test gate on the quiet gate rail, each through 1 kOhm,
* where the drivers hold them at full scale.
VGATE_LOW GATE_LOW 0 0
VGATE_HIGH GATE_HIGH VGATE 0
.include benches/array_gates.spice

XDUT VDDA 0 VBP VBC IOUT DUMP ITEST
+ gate_out_u0 gate_out_u1 gate_out_u2 gate_out_u3 gate_out_u4 gate_out_u5 gate_out_u6 gate_out_u7 gate_out_u8 gate_out_u9 gate_out_u10 gate_out_u11 gate_out_u12 gate_out_u13 gate_out_u14
+ gate_dump_u0 gate_dump_u1 gate_dump_u2 gate_dump_u3 gate_dump_u4 gate_dump_u5 gate_dump_u6 gate_dump_u7 gate_dump_u8 gate_dump_u9 gate_dump_u10 gate_dump_u11 gate_dump_u12 gate_dump_u13 gate_dump_u14
+ gate_test_u0 gate_test_u1 gate_test_u2 gate_test_u3 gate_test_u4 gate_test_u5 gate_test_u6 gate_test_u7 gate_test_u8 gate_test_u9 gate_test_u10 gate_test_u11 gate_test_u12 gate_test_u13 gate_test_u14
+ gate_out_b0 gate_out_b1 gate_out_b2 gate_out_b3 gate_dump_b0 gate_dump_b1 gate_dump_b2 gate_dump_b3
+ idac8_array

* CASCODE REPLICA
* The extracted array keeps no names for a unit's inner nodes, so the cascode margin is read
* on a schematic unit whose gates and output follow the array's VBP, VBC and segment 0.
EREPLICA_VBP REPLICA_VBP 0 VBP 0 1
EREPLICA_VBC REPLICA_VBC 0 VBC 0 1
EREPLICA_OUT REPLICA_OUT 0 xdut.segment_u0 0 1
XREPLICA VDDA REPLICA_VBP REPLICA_VBC REPLICA_OUT idac8_unit

* Gear integration, because trapezoidal steps ring on the branch current of a source
* that feeds a capacitor.
.options method=gear

.control
set num_threads=1
save vout#branch vdda vbp xreplica.drain replica_out
+ @m.xreplica.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 2n 6u 0 5n
let tracking = vbp - vdda
let cascode_margin = xreplica.drain - replica_out - abs(@m.xreplica.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
wrdata ripple.dat vout#branch vdda tracking cascode_margin
.endc

.end
