IDAC8 settling into the driver input model, code steps through the logic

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

* DRIVER INPUT MODEL
VSENSE IOUT LOAD 0
CLOAD LOAD 0 5p
RLOAD LOAD HOLD 200
VHOLD HOLD 0 0.6

* TESTER
RTEST ITEST TESTER 1k
VTESTER TESTER 0 0.6
CTEST ITEST 0 20p

* CODE STEPS
* 0 to 255 at 1 us, 255 to 0 at 3 us, 0 to 255 at 5 us, 255 to 128 at 7 us
VLOW LOW 0 PWL(0 0 1u 0 1.001u {vddd} 3u {vddd} 3.001u 0 5u 0 5.001u {vddd} 7u {vddd} 7.001u 0)
VHIGH HIGH 0 PWL(0 0 1u 0 1.001u {vddd} 3u {vddd} 3.001u 0 5u 0 5.001u {vddd})
XBUF0 LOW 0 0 BENCH BENCH CODE0 sky130_fd_sc_hd__buf_2
XBUF1 LOW 0 0 BENCH BENCH CODE1 sky130_fd_sc_hd__buf_2
XBUF2 LOW 0 0 BENCH BENCH CODE2 sky130_fd_sc_hd__buf_2
XBUF3 LOW 0 0 BENCH BENCH CODE3 sky130_fd_sc_hd__buf_2
XBUF4 LOW 0 0 BENCH BENCH CODE4 sky130_fd_sc_hd__buf_2
XBUF5 LOW 0 0 BENCH BENCH CODE5 sky130_fd_sc_hd__buf_2
XBUF6 LOW 0 0 BENCH BENCH CODE6 sky130_fd_sc_hd__buf_2
XBUF7 HIGH 0 0 BENCH BENCH CODE7 sky130_fd_sc_hd__buf_2

* CONTROLS
XBUFTEST 0 0 0 BENCH BENCH TEST_EN sky130_fd_sc_hd__buf_2
XBUFSTROBE 0 0 0 BENCH BENCH STROBE sky130_fd_sc_hd__buf_2
XBUFRESET BENCH 0 0 BENCH BENCH RST_N sky130_fd_sc_hd__buf_2

XDUT VDDA VDDD 0 IREF IOUT ITEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST_EN STROBE RST_N idac8

* Gear integration, because trapezoidal steps ring on the branch current of a source
* that feeds a capacitor. The counter's flip-flops never clock in this testbench, and
* they misbehave under Gear, so the function testbench keeps the default.
.options method=gear

.control
set num_threads=1
save vsense#branch xdut.dump vdda
tran 0.5n 9u 0 5n
wrdata settling.dat vsense#branch xdut.dump vdda
.endc

.end
