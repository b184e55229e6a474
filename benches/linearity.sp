IDAC8 linearity, every code as an operating point with IOUT held at vout

.param vout=0.9

.include netlist/idac8.spice
.include netlist/idac8_array.spice
.include netlist/idac8_drivers.spice
.include logic/idac8_logic.spice

* SUPPLIES
VDDA VDDA 0 {vdd}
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

* CODE
* One sweep step turns exactly one segment, which keeps each operating point a short
* step from the last.
VSTEP STEP 0 0
.include benches/linearity_codes.spice
XBUF0 BIT0 0 0 BENCH BENCH CODE0 sky130_fd_sc_hd__buf_2
XBUF1 BIT1 0 0 BENCH BENCH CODE1 sky130_fd_sc_hd__buf_2
XBUF2 BIT2 0 0 BENCH BENCH CODE2 sky130_fd_sc_hd__buf_2
XBUF3 BIT3 0 0 BENCH BENCH CODE3 sky130_fd_sc_hd__buf_2
XBUF4 BIT4 0 0 BENCH BENCH CODE4 sky130_fd_sc_hd__buf_2
XBUF5 BIT5 0 0 BENCH BENCH CODE5 sky130_fd_sc_hd__buf_2
XBUF6 BIT6 0 0 BENCH BENCH CODE6 sky130_fd_sc_hd__buf_2
XBUF7 BIT7 0 0 BENCH BENCH CODE7 sky130_fd_sc_hd__buf_2

* CONTROLS
XBUFTEST 0 0 0 BENCH BENCH TEST_EN sky130_fd_sc_hd__buf_2
XBUFSTROBE 0 0 0 BENCH BENCH STROBE sky130_fd_sc_hd__buf_2
XBUFRESET BENCH 0 0 BENCH BENCH RST_N sky130_fd_sc_hd__buf_2

XDUT VDDA VDDD 0 IREF IOUT ITEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST_EN STROBE RST_N idac8

* SOLVER
* Tighten reltol from the default 1e-3, which lets the 1.27 mA output settle anywhere within
* about 1.3 uA and left points solved by gmin stepping off their true solution.
.options reltol=1e-5

.control
set num_threads=1
save vout#branch code vdda xdut.xcore.xanalog.xbias.ref_a_source
+ @m.xdut.xcore.xanalog.xbias.xmn_ref_cas_a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xanalog.xbias.xmn_ref_cas_a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xanalog.xbias.xmn_vbc_cas.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xanalog.xbias.xmn_vbc_cas.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xanalog.xbias.xmn_ref_a.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xanalog.xbias.xmn_ref_b.msky130_fd_pr__nfet_01v8[id]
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
let vbp_compliance_mv = 1e3 * (@m.xdut.xcore.xanalog.xbias.xmn_ref_cas_a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xanalog.xbias.xmn_ref_cas_a.msky130_fd_pr__nfet_01v8[vdsat])
let vbc_compliance_mv = 1e3 * (@m.xdut.xcore.xanalog.xbias.xmn_vbc_cas.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xanalog.xbias.xmn_vbc_cas.msky130_fd_pr__nfet_01v8[vdsat])
let mirror_copy_pct = 100 * ((@m.xdut.xcore.xanalog.xbias.xmn_ref_a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xanalog.xbias.xmn_ref_b.msky130_fd_pr__nfet_01v8[id]) / 10u - 1)
let unit_resistance_kohm = 1e-3 * (v(vdda) - v(xdut.xcore.xanalog.xbias.ref_a_source)) / @m.xdut.xcore.xanalog.xbias.xmn_ref_a.msky130_fd_pr__nfet_01v8[id]
echo "vbp_compliance_mv = $&vbp_compliance_mv"
echo "vbc_compliance_mv = $&vbc_compliance_mv"
echo "mirror_copy_pct = $&mirror_copy_pct"
echo "unit_resistance_kohm = $&unit_resistance_kohm"
.endc

.end
