// Current model of the 8-bit segmented DAC, one instance standing for the whole top level.
`include "constants.vams"
`include "disciplines.vams"

`define SEGMENT(enabled, units, offset, conductance) \
  segment_current = (units * unit_current + offset) * scale - conductance * (V(IOUT, VSS) - characterised_output); \
  if (enabled) output_current = output_current + segment_current; \
  else dumped_current = dumped_current + segment_current;

module idac8_model(VDDA, VDDD, VSS, IREF, IOUT, ITEST, CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6, CODE7, TEST_EN, STROBE, RST_N);
  inout VDDA, VDDD, VSS, IREF, IOUT, ITEST;
  input CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6, CODE7, TEST_EN, STROBE, RST_N;
  electrical VDDA, VDDD, VSS, IREF, IOUT, ITEST;
  electrical CODE0, CODE1, CODE2, CODE3, CODE4, CODE5, CODE6, CODE7, TEST_EN, STROBE, RST_N;

  // CORNER FIGURES
  parameter real unit_current = 5e-6 from (0:inf);             // A, mean unit at the reference current
  parameter real reference_current = 5e-6 from (0:inf);        // A, IREF at which unit_current holds
  parameter real reference_voltage = 0.7 from (0:inf);         // V, IREF pin at reference_current
  parameter real characterised_output = 0.6;                   // V, IOUT at which unit_current holds
  parameter real conductance_unary = 0 from [0:inf);           // S, one unary segment with its switch
  parameter real conductance_b0 = 0 from [0:inf);              // S, binary segment of 1 unit
  parameter real conductance_b1 = 0 from [0:inf);              // S, 2 units
  parameter real conductance_b2 = 0 from [0:inf);              // S, 4 units
  parameter real conductance_b3 = 0 from [0:inf);              // S, 8 units
  parameter real code_threshold = 0.9;                         // V, CODE inputs against VSS

  // SEGMENT MISMATCH
  // Each is the whole segment's current error at the reference current.
  (* type="instance" *) parameter real offset_u0 = 0;
  (* type="instance" *) parameter real offset_u1 = 0;
  (* type="instance" *) parameter real offset_u2 = 0;
  (* type="instance" *) parameter real offset_u3 = 0;
  (* type="instance" *) parameter real offset_u4 = 0;
  (* type="instance" *) parameter real offset_u5 = 0;
  (* type="instance" *) parameter real offset_u6 = 0;
  (* type="instance" *) parameter real offset_u7 = 0;
  (* type="instance" *) parameter real offset_u8 = 0;
  (* type="instance" *) parameter real offset_u9 = 0;
  (* type="instance" *) parameter real offset_u10 = 0;
  (* type="instance" *) parameter real offset_u11 = 0;
  (* type="instance" *) parameter real offset_u12 = 0;
  (* type="instance" *) parameter real offset_u13 = 0;
  (* type="instance" *) parameter real offset_u14 = 0;
  (* type="instance" *) parameter real offset_b0 = 0;
  (* type="instance" *) parameter real offset_b1 = 0;
  (* type="instance" *) parameter real offset_b2 = 0;
  (* type="instance" *) parameter real offset_b3 = 0;

  integer bit0, bit1, bit2, bit3, upper;
  real scale, segment_current, output_current, dumped_current;

  analog begin
    // REFERENCE PIN
    I(IREF, VSS) <+ V(IREF, VSS) * reference_current / reference_voltage;
    scale = V(IREF, VSS) / reference_voltage;

    // CODE
    bit0 = V(CODE0, VSS) > code_threshold;
    bit1 = V(CODE1, VSS) > code_threshold;
    bit2 = V(CODE2, VSS) > code_threshold;
    bit3 = V(CODE3, VSS) > code_threshold;
    upper = (V(CODE4, VSS) > code_threshold) + 2 * (V(CODE5, VSS) > code_threshold)
      + 4 * (V(CODE6, VSS) > code_threshold) + 8 * (V(CODE7, VSS) > code_threshold);

    // SEGMENTS
    output_current = 0;
    dumped_current = 0;
    `SEGMENT(upper > 0, 16, offset_u0, conductance_unary)
    `SEGMENT(upper > 1, 16, offset_u1, conductance_unary)
    `SEGMENT(upper > 2, 16, offset_u2, conductance_unary)
    `SEGMENT(upper > 3, 16, offset_u3, conductance_unary)
    `SEGMENT(upper > 4, 16, offset_u4, conductance_unary)
    `SEGMENT(upper > 5, 16, offset_u5, conductance_unary)
    `SEGMENT(upper > 6, 16, offset_u6, conductance_unary)
    `SEGMENT(upper > 7, 16, offset_u7, conductance_unary)
    `SEGMENT(upper > 8, 16, offset_u8, conductance_unary)
    `SEGMENT(upper > 9, 16, offset_u9, conductance_unary)
    `SEGMENT(upper > 10, 16, offset_u10, conductance_unary)
    `SEGMENT(upper > 11, 16, offset_u11, conductance_unary)
    `SEGMENT(upper > 12, 16, offset_u12, conductance_unary)
    `SEGMENT(upper > 13, 16, offset_u13, conductance_unary)
    `SEGMENT(upper > 14, 16, offset_u14, conductance_unary)
    `SEGMENT(bit0, 1, offset_b0, conductance_b0)
    `SEGMENT(bit1, 2, offset_b1, conductance_b1)
    `SEGMENT(bit2, 4, offset_b2, conductance_b2)
    `SEGMENT(bit3, 8, offset_b3, conductance_b3)

    // STEERING
    // A dumped segment leaves through the holder's sink, which keeps DUMP at V(IOUT), so its
    // drain sits where it would on IOUT.
    I(VDDA, IOUT) <+ output_current;
    I(VDDA, VSS) <+ dumped_current;
  end
endmodule
