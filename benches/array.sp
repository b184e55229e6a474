IDAC8 drawn array alone at full scale, biased by the bias block, IOUT and DUMP held at vout

.param vout=0.9

.include build/spice/idac8_bias.spice

* SUPPLY AND REFERENCE
VDDA VDDA 0 {vdd}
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
* Every out gate low and every dump and test gate high, each through 1 kOhm.
VGATE_LOW GATE_LOW 0 0
VGATE_HIGH GATE_HIGH 0 {vdd}
.include benches/array_gates.spice

XDUT VDDA 0 VBP VBC IOUT DUMP ITEST
+ gate_out_u0 gate_out_u1 gate_out_u2 gate_out_u3 gate_out_u4 gate_out_u5 gate_out_u6 gate_out_u7 gate_out_u8 gate_out_u9 gate_out_u10 gate_out_u11 gate_out_u12 gate_out_u13 gate_out_u14
+ gate_dump_u0 gate_dump_u1 gate_dump_u2 gate_dump_u3 gate_dump_u4 gate_dump_u5 gate_dump_u6 gate_dump_u7 gate_dump_u8 gate_dump_u9 gate_dump_u10 gate_dump_u11 gate_dump_u12 gate_dump_u13 gate_dump_u14
+ gate_test_u0 gate_test_u1 gate_test_u2 gate_test_u3 gate_test_u4 gate_test_u5 gate_test_u6 gate_test_u7 gate_test_u8 gate_test_u9 gate_test_u10 gate_test_u11 gate_test_u12 gate_test_u13 gate_test_u14
+ gate_out_b0 gate_out_b1 gate_out_b2 gate_out_b3 gate_dump_b0 gate_dump_b1 gate_dump_b2 gate_dump_b3
+ idac8_array

.control
* A full scale of 1.28 mA needs a relative tolerance well below the default to settle
* within 0.01 %; a run at 1e-6 moves it by less than that.
option reltol=1e-5 itl1=1000 itl2=500
save vout#branch vdump#branch
op
let full_scale_ua = 1e6 * vout#branch
let dump_ua = 1e6 * vdump#branch
echo "full_scale_ua = $&full_scale_ua"
echo "dump_ua = $&dump_ua"
.endc

.end
