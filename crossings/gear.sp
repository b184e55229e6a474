IDAC8 logic alone, test-segment counter through twenty strobes

.include logic/idac8_logic.spice

* SUPPLIES
VDDD VDDD 0 {vddd}
VBENCH BENCH 0 {vddd}

* LOGIC INPUTS
* Code 240, reset released at 100 ns, test mode from 150 ns, strobes every 200 ns from 300 ns
VHIGH HIGH 0 {vddd}
VRESET RESET 0 PWL(0 0 100n 0 101n {vddd})
VTEST TEST 0 PWL(0 0 150n 0 151n {vddd})
VSTROBE STROBE 0 PULSE(0 {vddd} 300n 1n 1n 49n 200n 20)
XBUF0 0 0 0 BENCH BENCH CODE0 sky130_fd_sc_hd__buf_2
XBUF1 0 0 0 BENCH BENCH CODE1 sky130_fd_sc_hd__buf_2
XBUF2 0 0 0 BENCH BENCH CODE2 sky130_fd_sc_hd__buf_2
XBUF3 0 0 0 BENCH BENCH CODE3 sky130_fd_sc_hd__buf_2
XBUF4 HIGH 0 0 BENCH BENCH CODE4 sky130_fd_sc_hd__buf_2
XBUF5 HIGH 0 0 BENCH BENCH CODE5 sky130_fd_sc_hd__buf_2
XBUF6 HIGH 0 0 BENCH BENCH CODE6 sky130_fd_sc_hd__buf_2
XBUF7 HIGH 0 0 BENCH BENCH CODE7 sky130_fd_sc_hd__buf_2
XBUFTEST TEST 0 0 BENCH BENCH TEST_EN sky130_fd_sc_hd__buf_2
XBUFSTROBE STROBE 0 0 BENCH BENCH STROBE_IN sky130_fd_sc_hd__buf_2
XBUFRESET RESET 0 0 BENCH BENCH RST_N sky130_fd_sc_hd__buf_2

XLOGIC CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST_EN STROBE_IN RST_N
+ UNARY_ON0 UNARY_ON1 UNARY_ON2 UNARY_ON3 UNARY_ON4 UNARY_ON5 UNARY_ON6 UNARY_ON7
+ UNARY_ON8 UNARY_ON9 UNARY_ON10 UNARY_ON11 UNARY_ON12 UNARY_ON13 UNARY_ON14
+ UNARY_SELECT0 UNARY_SELECT1 UNARY_SELECT2 UNARY_SELECT3 UNARY_SELECT4 UNARY_SELECT5 UNARY_SELECT6 UNARY_SELECT7
+ UNARY_SELECT8 UNARY_SELECT9 UNARY_SELECT10 UNARY_SELECT11 UNARY_SELECT12 UNARY_SELECT13 UNARY_SELECT14
+ BINARY_ON0 BINARY_ON1 BINARY_ON2 BINARY_ON3 VDDD 0 idac8_logic

* DRIVER INPUT LOADS
* Two 0.42/0.3 gates of a segment driver and a short route on each enable
CSELECT0 UNARY_SELECT0 0 5f
CSELECT1 UNARY_SELECT1 0 5f
CSELECT2 UNARY_SELECT2 0 5f
CSELECT3 UNARY_SELECT3 0 5f
CSELECT4 UNARY_SELECT4 0 5f
CSELECT5 UNARY_SELECT5 0 5f
CSELECT6 UNARY_SELECT6 0 5f
CSELECT7 UNARY_SELECT7 0 5f
CSELECT8 UNARY_SELECT8 0 5f
CSELECT9 UNARY_SELECT9 0 5f
CSELECT10 UNARY_SELECT10 0 5f
CSELECT11 UNARY_SELECT11 0 5f
CSELECT12 UNARY_SELECT12 0 5f
CSELECT13 UNARY_SELECT13 0 5f
CSELECT14 UNARY_SELECT14 0 5f
CON0 UNARY_ON0 0 5f
CON1 UNARY_ON1 0 5f
CON2 UNARY_ON2 0 5f
CON3 UNARY_ON3 0 5f
CON4 UNARY_ON4 0 5f
CON5 UNARY_ON5 0 5f
CON6 UNARY_ON6 0 5f
CON7 UNARY_ON7 0 5f
CON8 UNARY_ON8 0 5f
CON9 UNARY_ON9 0 5f
CON10 UNARY_ON10 0 5f
CON11 UNARY_ON11 0 5f
CON12 UNARY_ON12 0 5f
CON13 UNARY_ON13 0 5f
CON14 UNARY_ON14 0 5f

* The runner rewrites the method and the tran line's maximum step for each run.
.options method=gear

.control
set num_threads=1
save strobe_in xlogic.segment0 xlogic.segment1 xlogic.segment2 xlogic.segment3
+ unary_select0 unary_select1 unary_select2 unary_select3 unary_select4 unary_select5 unary_select6 unary_select7
+ unary_select8 unary_select9 unary_select10 unary_select11 unary_select12 unary_select13 unary_select14
tran 0.5n 4.3u 0 20n
wrdata counter.dat strobe_in xlogic.segment0 xlogic.segment1 xlogic.segment2 xlogic.segment3
+ unary_select0 unary_select1 unary_select2 unary_select3 unary_select4 unary_select5 unary_select6 unary_select7
+ unary_select8 unary_select9 unary_select10 unary_select11 unary_select12 unary_select13 unary_select14
.endc

.end
