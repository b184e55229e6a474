IDAC8 holder loop gain at code 255 and code 0, IOUT at 0.3 V and 0.9 V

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
VOUT IOUT 0 0.3
RTEST ITEST TESTER 1k
VTESTER TESTER 0 0.6
CTEST ITEST 0 20p

* CODE, ALL BITS TOGETHER
VSELECT SELECT 0 0
BALL ALL 0 V={vddd} * v(SELECT)
XBUF0 ALL 0 0 BENCH BENCH CODE0 sky130_fd_sc_hd__buf_2
XBUF1 ALL 0 0 BENCH BENCH CODE1 sky130_fd_sc_hd__buf_2
XBUF2 ALL 0 0 BENCH BENCH CODE2 sky130_fd_sc_hd__buf_2
XBUF3 ALL 0 0 BENCH BENCH CODE3 sky130_fd_sc_hd__buf_2
XBUF4 ALL 0 0 BENCH BENCH CODE4 sky130_fd_sc_hd__buf_2
XBUF5 ALL 0 0 BENCH BENCH CODE5 sky130_fd_sc_hd__buf_2
XBUF6 ALL 0 0 BENCH BENCH CODE6 sky130_fd_sc_hd__buf_2
XBUF7 ALL 0 0 BENCH BENCH CODE7 sky130_fd_sc_hd__buf_2

* CONTROLS
XBUFTEST 0 0 0 BENCH BENCH TEST_EN sky130_fd_sc_hd__buf_2
XBUFSTROBE 0 0 0 BENCH BENCH STROBE sky130_fd_sc_hd__buf_2
XBUFRESET BENCH 0 0 BENCH BENCH RST_N sky130_fd_sc_hd__buf_2

* LOOP BREAK
* The sense input is a gate, so one series source gives the return ratio exactly.
VBREAK SENSE DUMP DC 0 AC 1
XDUT VDDA VDDD 0 IREF IOUT ITEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST_EN STROBE RST_N DUMP SENSE idac8_core

.control
set num_threads=1
save dump sense

alter VSELECT dc=0
alter VOUT dc=0.3
ac dec 20 100 1G
let ratio = -v(dump) / v(sense)
wrdata stability_code0_0v3.dat real(ratio) imag(ratio)

alter VOUT dc=0.9
ac dec 20 100 1G
let ratio = -v(dump) / v(sense)
wrdata stability_code0_0v9.dat real(ratio) imag(ratio)

alter VSELECT dc=1
alter VOUT dc=0.3
ac dec 20 100 1G
let ratio = -v(dump) / v(sense)
wrdata stability_code255_0v3.dat real(ratio) imag(ratio)

alter VOUT dc=0.9
ac dec 20 100 1G
let ratio = -v(dump) / v(sense)
wrdata stability_code255_0v9.dat real(ratio) imag(ratio)
.endc

.end
