* IDAC8 top level

.subckt idac8 VDDA VDDD VSS IREF IOUT ITEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST_EN STROBE RST_N
XCORE VDDA VDDD VSS IREF IOUT ITEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST_EN STROBE RST_N DUMP DUMP idac8_core
.ends idac8

* CORE
* The holder's sense input has its own port here, so the stability testbench can open the loop
* at a gate, where a series source leaves the operating point exactly as it is.
.subckt idac8_core VDDA VDDD VSS IREF IOUT ITEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST_EN STROBE RST_N DUMP SENSE

* segment logic on VDDD
XLOGIC CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 TEST_EN STROBE RST_N
+ UNARY_ON0 UNARY_ON1 UNARY_ON2 UNARY_ON3 UNARY_ON4 UNARY_ON5 UNARY_ON6 UNARY_ON7
+ UNARY_ON8 UNARY_ON9 UNARY_ON10 UNARY_ON11 UNARY_ON12 UNARY_ON13 UNARY_ON14
+ UNARY_SELECT0 UNARY_SELECT1 UNARY_SELECT2 UNARY_SELECT3 UNARY_SELECT4 UNARY_SELECT5 UNARY_SELECT6 UNARY_SELECT7
+ UNARY_SELECT8 UNARY_SELECT9 UNARY_SELECT10 UNARY_SELECT11 UNARY_SELECT12 UNARY_SELECT13 UNARY_SELECT14
+ BINARY_ON0 BINARY_ON1 BINARY_ON2 BINARY_ON3 VDDD VSS idac8_logic

* gate drivers on VDDA, output stages on the gate rail
XDRIVERS VDDA VGATE VSS
+ UNARY_ON0 UNARY_ON1 UNARY_ON2 UNARY_ON3 UNARY_ON4 UNARY_ON5 UNARY_ON6 UNARY_ON7
+ UNARY_ON8 UNARY_ON9 UNARY_ON10 UNARY_ON11 UNARY_ON12 UNARY_ON13 UNARY_ON14
+ UNARY_SELECT0 UNARY_SELECT1 UNARY_SELECT2 UNARY_SELECT3 UNARY_SELECT4 UNARY_SELECT5 UNARY_SELECT6 UNARY_SELECT7
+ UNARY_SELECT8 UNARY_SELECT9 UNARY_SELECT10 UNARY_SELECT11 UNARY_SELECT12 UNARY_SELECT13 UNARY_SELECT14
+ BINARY_ON0 BINARY_ON1 BINARY_ON2 BINARY_ON3
+ GATE_OUT_U0 GATE_OUT_U1 GATE_OUT_U2 GATE_OUT_U3 GATE_OUT_U4 GATE_OUT_U5 GATE_OUT_U6 GATE_OUT_U7 GATE_OUT_U8 GATE_OUT_U9 GATE_OUT_U10 GATE_OUT_U11 GATE_OUT_U12 GATE_OUT_U13 GATE_OUT_U14
+ GATE_DUMP_U0 GATE_DUMP_U1 GATE_DUMP_U2 GATE_DUMP_U3 GATE_DUMP_U4 GATE_DUMP_U5 GATE_DUMP_U6 GATE_DUMP_U7 GATE_DUMP_U8 GATE_DUMP_U9 GATE_DUMP_U10 GATE_DUMP_U11 GATE_DUMP_U12 GATE_DUMP_U13 GATE_DUMP_U14
+ GATE_TEST_U0 GATE_TEST_U1 GATE_TEST_U2 GATE_TEST_U3 GATE_TEST_U4 GATE_TEST_U5 GATE_TEST_U6 GATE_TEST_U7 GATE_TEST_U8 GATE_TEST_U9 GATE_TEST_U10 GATE_TEST_U11 GATE_TEST_U12 GATE_TEST_U13 GATE_TEST_U14
+ GATE_OUT_B0 GATE_OUT_B1 GATE_OUT_B2 GATE_OUT_B3 GATE_DUMP_B0 GATE_DUMP_B1 GATE_DUMP_B2 GATE_DUMP_B3
+ idac8_drivers

* bias, holder and array on VDDA
XANALOG VDDA VSS IREF IOUT ITEST DUMP SENSE VGATE
+ GATE_OUT_U0 GATE_OUT_U1 GATE_OUT_U2 GATE_OUT_U3 GATE_OUT_U4 GATE_OUT_U5 GATE_OUT_U6 GATE_OUT_U7 GATE_OUT_U8 GATE_OUT_U9 GATE_OUT_U10 GATE_OUT_U11 GATE_OUT_U12 GATE_OUT_U13 GATE_OUT_U14
+ GATE_DUMP_U0 GATE_DUMP_U1 GATE_DUMP_U2 GATE_DUMP_U3 GATE_DUMP_U4 GATE_DUMP_U5 GATE_DUMP_U6 GATE_DUMP_U7 GATE_DUMP_U8 GATE_DUMP_U9 GATE_DUMP_U10 GATE_DUMP_U11 GATE_DUMP_U12 GATE_DUMP_U13 GATE_DUMP_U14
+ GATE_TEST_U0 GATE_TEST_U1 GATE_TEST_U2 GATE_TEST_U3 GATE_TEST_U4 GATE_TEST_U5 GATE_TEST_U6 GATE_TEST_U7 GATE_TEST_U8 GATE_TEST_U9 GATE_TEST_U10 GATE_TEST_U11 GATE_TEST_U12 GATE_TEST_U13 GATE_TEST_U14
+ GATE_OUT_B0 GATE_OUT_B1 GATE_OUT_B2 GATE_OUT_B3 GATE_DUMP_B0 GATE_DUMP_B1 GATE_DUMP_B2 GATE_DUMP_B3
+ idac8_analog
.ends idac8_core

* ANALOG CORE
* Everything on VDDA that the switch gates steer. The linearity testbench drives this level
* alone, with each gate line held at one of the drivers' two rails.
.subckt idac8_analog VDDA VSS IREF IOUT ITEST DUMP SENSE VGATE
+ GATE_OUT_U0 GATE_OUT_U1 GATE_OUT_U2 GATE_OUT_U3 GATE_OUT_U4 GATE_OUT_U5 GATE_OUT_U6 GATE_OUT_U7 GATE_OUT_U8 GATE_OUT_U9 GATE_OUT_U10 GATE_OUT_U11 GATE_OUT_U12 GATE_OUT_U13 GATE_OUT_U14
+ GATE_DUMP_U0 GATE_DUMP_U1 GATE_DUMP_U2 GATE_DUMP_U3 GATE_DUMP_U4 GATE_DUMP_U5 GATE_DUMP_U6 GATE_DUMP_U7 GATE_DUMP_U8 GATE_DUMP_U9 GATE_DUMP_U10 GATE_DUMP_U11 GATE_DUMP_U12 GATE_DUMP_U13 GATE_DUMP_U14
+ GATE_TEST_U0 GATE_TEST_U1 GATE_TEST_U2 GATE_TEST_U3 GATE_TEST_U4 GATE_TEST_U5 GATE_TEST_U6 GATE_TEST_U7 GATE_TEST_U8 GATE_TEST_U9 GATE_TEST_U10 GATE_TEST_U11 GATE_TEST_U12 GATE_TEST_U13 GATE_TEST_U14
+ GATE_OUT_B0 GATE_OUT_B1 GATE_OUT_B2 GATE_OUT_B3 GATE_DUMP_B0 GATE_DUMP_B1 GATE_DUMP_B2 GATE_DUMP_B3

* bias and holder
XBIAS VDDA VSS IREF VBP VBC VBN VCN VGATE idac8_bias
XHOLDER VDDA VSS VBN VCN VBP VBC IOUT SENSE DUMP idac8_holder

* unit array and switches
XARRAY VDDA VSS VBP VBC IOUT DUMP ITEST
+ GATE_OUT_U0 GATE_OUT_U1 GATE_OUT_U2 GATE_OUT_U3 GATE_OUT_U4 GATE_OUT_U5 GATE_OUT_U6 GATE_OUT_U7 GATE_OUT_U8 GATE_OUT_U9 GATE_OUT_U10 GATE_OUT_U11 GATE_OUT_U12 GATE_OUT_U13 GATE_OUT_U14
+ GATE_DUMP_U0 GATE_DUMP_U1 GATE_DUMP_U2 GATE_DUMP_U3 GATE_DUMP_U4 GATE_DUMP_U5 GATE_DUMP_U6 GATE_DUMP_U7 GATE_DUMP_U8 GATE_DUMP_U9 GATE_DUMP_U10 GATE_DUMP_U11 GATE_DUMP_U12 GATE_DUMP_U13 GATE_DUMP_U14
+ GATE_TEST_U0 GATE_TEST_U1 GATE_TEST_U2 GATE_TEST_U3 GATE_TEST_U4 GATE_TEST_U5 GATE_TEST_U6 GATE_TEST_U7 GATE_TEST_U8 GATE_TEST_U9 GATE_TEST_U10 GATE_TEST_U11 GATE_TEST_U12 GATE_TEST_U13 GATE_TEST_U14
+ GATE_OUT_B0 GATE_OUT_B1 GATE_OUT_B2 GATE_OUT_B3 GATE_DUMP_B0 GATE_DUMP_B1 GATE_DUMP_B2 GATE_DUMP_B3
+ idac8_array

* WIRE LOADS
* Estimates for the routes between blocks, about 150 um each on met2 and met3.
CVBP_ROUTE VBP VDDA 15f
CVBC_ROUTE VBC VDDA 15f
CDUMP_ROUTE DUMP VSS 15f
CIOUT_ROUTE IOUT VSS 30f
.ends idac8_analog
