* GATE LINES
RGATE_OUT_U0 gate_out_u0 GATE_LOW 1k
RGATE_OUT_U1 gate_out_u1 GATE_LOW 1k
RGATE_OUT_U2 gate_out_u2 GATE_LOW 1k
RGATE_OUT_U3 gate_out_u3 GATE_LOW 1k
RGATE_OUT_U4 gate_out_u4 GATE_LOW 1k
RGATE_OUT_U5 gate_out_u5 GATE_LOW 1k
RGATE_OUT_U6 gate_out_u6 GATE_LOW 1k
RGATE_OUT_U7 gate_out_u7 GATE_LOW 1k
RGATE_OUT_U8 gate_out_u8 GATE_LOW 1k
RGATE_OUT_U9 gate_out_u9 GATE_LOW 1k
RGATE_OUT_U10 gate_out_u10 GATE_LOW 1k
RGATE_OUT_U11 gate_out_u11 GATE_LOW 1k
RGATE_OUT_U12 gate_out_u12 GATE_LOW 1k
RGATE_OUT_U13 gate_out_u13 GATE_LOW 1k
RGATE_OUT_U14 gate_out_u14 GATE_LOW 1k
RGATE_OUT_B0 gate_out_b0 GATE_LOW 1k
RGATE_OUT_B1 gate_out_b1 GATE_LOW 1k
RGATE_OUT_B2 gate_out_b2 GATE_LOW 1k
RGATE_OUT_B3 gate_out_b3 GATE_LOW 1k
RGATE_DUMP_U0 gate_dump_u0 GATE_HIGH 1k
RGATE_DUMP_U1 gate_dump_u1 GATE_HIGH 1k
RGATE_DUMP_U2 gate_dump_u2 GATE_HIGH 1k
RGATE_DUMP_U3 gate_dump_u3 GATE_HIGH 1k
RGATE_DUMP_U4 gate_dump_u4 GATE_HIGH 1k
RGATE_DUMP_U5 gate_dump_u5 GATE_HIGH 1k
RGATE_DUMP_U6 gate_dump_u6 GATE_HIGH 1k
RGATE_DUMP_U7 gate_dump_u7 GATE_HIGH 1k
RGATE_DUMP_U8 gate_dump_u8 GATE_HIGH 1k
RGATE_DUMP_U9 gate_dump_u9 GATE_HIGH 1k
RGATE_DUMP_U10 gate_dump_u10 GATE_HIGH 1k
RGATE_DUMP_U11 gate_dump_u11 GATE_HIGH 1k
RGATE_DUMP_U12 gate_dump_u12 GATE_HIGH 1k
RGATE_DUMP_U13 gate_dump_u13 GATE_HIGH 1k
RGATE_DUMP_U14 gate_dump_u14 GATE_HIGH 1k
RGATE_TEST_U0 gate_test_u0 GATE_HIGH 1k
RGATE_TEST_U1 gate_test_u1 GATE_HIGH 1k
RGATE_TEST_U2 gate_test_u2 GATE_HIGH 1k
RGATE_TEST_U3 gate_test_u3 GATE_HIGH 1k
RGATE_TEST_U4 gate_test_u4 GATE_HIGH 1k
RGATE_TEST_U5 gate_test_u5 GATE_HIGH 1k
RGATE_TEST_U6 gate_test_u6 GATE_HIGH 1k
RGATE_TEST_U7 gate_test_u7 GATE_HIGH 1k
RGATE_TEST_U8 gate_test_u8 GATE_HIGH 1k
RGATE_TEST_U9 gate_test_u9 GATE_HIGH 1k
RGATE_TEST_U10 gate_test_u10 GATE_HIGH 1k
RGATE_TEST_U11 gate_test_u11 GATE_HIGH 1k
RGATE_TEST_U12 gate_test_u12 GATE_HIGH 1k
RGATE_TEST_U13 gate_test_u13 GATE_HIGH 1k
RGATE_TEST_U14 gate_test_u14 GATE_HIGH 1k
RGATE_DUMP_B0 gate_dump_b0 GATE_HIGH 1k
RGATE_DUMP_B1 gate_dump_b1 GATE_HIGH 1k
RGATE_DUMP_B2 gate_dump_b2 GATE_HIGH 1k
RGATE_DUMP_B3 gate_dump_b3 GATE_HIGH 1k
