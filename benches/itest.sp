IDAC8 test pin held above IOUT, with test mode off and then on

.param vout=0.3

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

* OUTPUT HELD LOW
VOUT IOUT 0 {vout}

* TESTER
* 0.6 V, then 0.9 V, with test mode off (0 to 6 us) and on (6 to 12 us)
RTEST ITEST TESTER 1k
VTESTER TESTER 0 PWL(0 0.6 3u 0.6 3.001u 0.9 6u 0.9 6.001u 0.6 9u 0.6 9.001u 0.9)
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
* Reset released at 0.5 us, test mode at 6 us, one strobe at 6.5 us selects the first segment
VRESET RESET 0 PWL(0 0 0.5u 0 0.501u {vddd})
VTEST TEST 0 PWL(0 0 6u 0 6.001u {vddd})
VSTROBE STROBE 0 PWL(0 0 6.5u 0 6.501u {vddd} 6.55u {vddd} 6.551u 0)
XBUFTEST TEST 0 0 BENCH BENCH TEST_EN sky130_fd_sc_hd__buf_2
XBUFSTROBE STROBE 0 0 BENCH BENCH STROBE_IN sky130_fd_sc_hd__buf_2
XBUFRESET RESET 0 0 BENCH BENCH RST_N sky130_fd_sc_hd__buf_2

XDUT VDDA VDDD 0 IREF IOUT ITEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST_EN STROBE_IN RST_N idac8

.control
set num_threads=1
save vout#branch itest tester
tran 2n 12u 0 20n

* The tester's current is read across its resistor, positive out of the pin
let test = (v(itest) - v(tester)) / 1k
wrdata itest.dat vout#branch test
.endc

.end
