IDAC8 linearity, every code as an operating point with IOUT held at vout

.param vout=0.9

.include netlist/idac8.spice
.include netlist/idac8_array.spice

* SUPPLIES
VDDA VDDA 0 {vdd}

* REFERENCE
IREF 0 IREF 5u
RREF IREF 0 1G
CREF IREF 0 1p

* LOADS
VOUT IOUT 0 {vout}
RTEST ITEST TESTER 1k
VTESTER TESTER 0 0.6
CTEST ITEST 0 20p

* SWITCH GATES
* Hold each gate line at one of its driver's two rails, VGATE for off and VSS for on, which
* is all the drivers give in DC. Driven through the logic and the drivers, the sweep needs
* gmin stepping at many points, because within one Newton solve the changing driver passes
* through states that throw the segment node and the holder loop far off.
* One sweep step turns exactly one segment, which keeps each operating point a short step
* from the last.
VSTEP STEP 0 0
.include benches/linearity_codes.spice

XDUT VDDA 0 IREF IOUT ITEST DUMP DUMP VGATE
+ GATE_OUT_U0 GATE_OUT_U1 GATE_OUT_U2 GATE_OUT_U3 GATE_OUT_U4 GATE_OUT_U5 GATE_OUT_U6 GATE_OUT_U7 GATE_OUT_U8 GATE_OUT_U9 GATE_OUT_U10 GATE_OUT_U11 GATE_OUT_U12 GATE_OUT_U13 GATE_OUT_U14
+ GATE_DUMP_U0 GATE_DUMP_U1 GATE_DUMP_U2 GATE_DUMP_U3 GATE_DUMP_U4 GATE_DUMP_U5 GATE_DUMP_U6 GATE_DUMP_U7 GATE_DUMP_U8 GATE_DUMP_U9 GATE_DUMP_U10 GATE_DUMP_U11 GATE_DUMP_U12 GATE_DUMP_U13 GATE_DUMP_U14
+ GATE_TEST_U0 GATE_TEST_U1 GATE_TEST_U2 GATE_TEST_U3 GATE_TEST_U4 GATE_TEST_U5 GATE_TEST_U6 GATE_TEST_U7 GATE_TEST_U8 GATE_TEST_U9 GATE_TEST_U10 GATE_TEST_U11 GATE_TEST_U12 GATE_TEST_U13 GATE_TEST_U14
+ GATE_OUT_B0 GATE_OUT_B1 GATE_OUT_B2 GATE_OUT_B3 GATE_DUMP_B0 GATE_DUMP_B1 GATE_DUMP_B2 GATE_DUMP_B3
+ idac8_analog

* SOLVER
* Tighten reltol from the default 1e-3, which lets the 1.27 mA output settle anywhere within
* about 1.3 uA and left points solved by gmin stepping off their true solution.
.options reltol=1e-5

.control
set num_threads=1
save vout#branch code vdda xdut.xbias.ref_a_source
+ @m.xdut.xbias.xmn_ref_cas_a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn_ref_cas_a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmn_vbc_cas.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmn_vbc_cas.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbias.xmn_ref_a.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmn_ref_b.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias.xmn_ref_c.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmn_ref_d.msky130_fd_pr__nfet_01v8[id]
* STANDARD SWEEP MODE
* Leave HSPICE compatibility before the sweep. In that mode ngspice solves every sweep point
* from a cold start, and the holder loop then needs gmin stepping at nearly every point.
* Reading a one-resistor deck applies the new mode, and setcirc returns to this circuit.
set ngbehavior=a
source benches/sweep_mode.spice
setcirc 2
dc VSTEP 0 255 1
let current = vout#branch
wrdata linearity.dat current code

* HEADROOM AT FULL SCALE
* code 255 sits at step 245 of the sweep order
alter VSTEP dc=245
op
let vbp_compliance_mv = 1e3 * (@m.xdut.xbias.xmn_ref_cas_a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn_ref_cas_a.msky130_fd_pr__nfet_01v8[vdsat])
let vbc_compliance_mv = 1e3 * (@m.xdut.xbias.xmn_vbc_cas.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn_vbc_cas.msky130_fd_pr__nfet_01v8[vdsat])
let mirror_copy_pct = 100 * ((@m.xdut.xbias.xmn_ref_a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmn_ref_b.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xbias.xmn_ref_c.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmn_ref_d.msky130_fd_pr__nfet_01v8[id]) / 20u - 1)
let unit_resistance_kohm = 1e-3 * (v(vdda) - v(xdut.xbias.ref_a_source)) / @m.xdut.xbias.xmn_ref_a.msky130_fd_pr__nfet_01v8[id]
echo "vbp_compliance_mv = $&vbp_compliance_mv"
echo "vbc_compliance_mv = $&vbc_compliance_mv"
echo "mirror_copy_pct = $&mirror_copy_pct"
echo "unit_resistance_kohm = $&unit_resistance_kohm"
.endc

.end
