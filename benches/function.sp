IDAC8 whole circuit from power-up, code sequence and test mode through the logic

.include netlist/idac8.spice
.include netlist/idac8_array.spice
.include netlist/idac8_drivers.spice
.include logic/idac8_logic.spice
.include benches/function_stimulus.spice

* SUPPLIES
* Both supplies ramp from 0 V while the reference is already on.
VDDA VDDA 0 PWL(0 0 10u {vdd})
VDDD VDDD 0 PWL(0 0 10u {vddd})
VBENCH BENCH 0 PWL(0 0 10u {vddd})

* REFERENCE
IREF 0 IREF 5u
RREF IREF 0 1G
CREF IREF 0 1p

* DRIVER INPUT MODEL
CLOAD IOUT 0 5p
RLOAD IOUT HOLD 200
VHOLD HOLD 0 0.6

* TESTER
CTEST ITEST 0 20p
RTEST ITEST TESTER 1k
VTESTER TESTER 0 0.6

* LOGIC INPUTS
XBUF0 BIT0 0 0 BENCH BENCH CODE0 sky130_fd_sc_hd__buf_2
XBUF1 BIT1 0 0 BENCH BENCH CODE1 sky130_fd_sc_hd__buf_2
XBUF2 BIT2 0 0 BENCH BENCH CODE2 sky130_fd_sc_hd__buf_2
XBUF3 BIT3 0 0 BENCH BENCH CODE3 sky130_fd_sc_hd__buf_2
XBUF4 BIT4 0 0 BENCH BENCH CODE4 sky130_fd_sc_hd__buf_2
XBUF5 BIT5 0 0 BENCH BENCH CODE5 sky130_fd_sc_hd__buf_2
XBUF6 BIT6 0 0 BENCH BENCH CODE6 sky130_fd_sc_hd__buf_2
XBUF7 BIT7 0 0 BENCH BENCH CODE7 sky130_fd_sc_hd__buf_2
XBUFTEST TEST 0 0 BENCH BENCH TEST_EN sky130_fd_sc_hd__buf_2
XBUFSTROBE STROBE 0 0 BENCH BENCH STROBE_IN sky130_fd_sc_hd__buf_2
XBUFRESET RESET 0 0 BENCH BENCH RST_N sky130_fd_sc_hd__buf_2

XDUT VDDA VDDD 0 IREF IOUT ITEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST_EN STROBE_IN RST_N idac8

.control
set num_threads=1
save iout itest vdda xdut.xcore.vgate

* End of the schedule in benches/function_schedule.tcl
tran 2n 124.5u 0 20n uic

* Read currents across the load resistors, because trapezoidal steps ring on the
* branch current of a source that feeds a capacitor.
let output = (v(iout) - 0.6) / 200
let test = (v(itest) - 0.6) / 1k
wrdata function.dat output test vdda xdut.xcore.vgate
.endc

.end
