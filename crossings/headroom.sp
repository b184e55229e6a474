IDAC8 drain-side headroom of one unit at full scale in the ripple trough

.param vout=0.9

.include netlist/idac8.spice
.include netlist/idac8_array.spice
.include netlist/idac8_drivers.spice
.include logic/idac8_logic.spice

* SUPPLIES
* VDDA at the trough of the ripple testbench's 50 mV tone
VDDA VDDA 0 {vdd - 0.05}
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

.control
set num_threads=1
op
let resistor_mv = 1e3 * (v(vdda) - v(xdut.xcore.xanalog.xarray.xu0_0.source))
let mp_vsd_mv = 1e3 * (v(xdut.xcore.xanalog.xarray.xu0_0.source) - v(xdut.xcore.xanalog.xarray.xu0_0.drain))
let mp_vdsat_mv = 1e3 * abs(@m.xdut.xcore.xanalog.xarray.xu0_0.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mc_vsd_mv = 1e3 * (v(xdut.xcore.xanalog.xarray.xu0_0.drain) - v(xdut.xcore.xanalog.xarray.segment_u0))
let mc_vdsat_mv = 1e3 * abs(@m.xdut.xcore.xanalog.xarray.xu0_0.xmc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let switch_mv = 1e3 * (v(xdut.xcore.xanalog.xarray.segment_u0) - v(iout))
let mp_margin_mv = mp_vsd_mv - mp_vdsat_mv
let mc_margin_mv = mc_vsd_mv - mc_vdsat_mv
let vbp_v = v(xdut.xcore.xanalog.vbp)
let vbc_v = v(xdut.xcore.xanalog.vbc)
let full_scale_ua = 1e6 * vout#branch
echo "resistor_mv = $&resistor_mv"
echo "mp_vsd_mv = $&mp_vsd_mv"
echo "mp_vdsat_mv = $&mp_vdsat_mv"
echo "mp_margin_mv = $&mp_margin_mv"
echo "mc_vsd_mv = $&mc_vsd_mv"
echo "mc_vdsat_mv = $&mc_vdsat_mv"
echo "mc_margin_mv = $&mc_margin_mv"
echo "switch_mv = $&switch_mv"
echo "vbp_v = $&vbp_v"
echo "vbc_v = $&vbc_v"
echo "full_scale_ua = $&full_scale_ua"
.endc

.end
