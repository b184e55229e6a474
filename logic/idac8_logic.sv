// Segment decoder and tester segment counter of the 8-bit current-steering DAC.
module idac8_logic (
  input  logic [7:0]  code,
  input  logic        test_en,
  input  logic        strobe,
  input  logic        rst_n,
  output logic [14:0] unary_on,
  output logic [14:0] unary_select,
  output logic [3:0]  binary_on
);

  logic [3:0]  segment;  // selected unary segment, 1 to 15, 0 for none
  logic        clear_n;
  logic [14:0] thermometer;

  // TEST COUNTER
  // Clear at once on either input, so leaving test mode never waits for a strobe.
  assign clear_n = rst_n & test_en;

  always_ff @(posedge strobe or negedge clear_n) begin
    if (!clear_n)
      segment <= 4'd0;
    else
      segment <= segment + 4'd1;
  end

  // THERMOMETER DECODE
  always_comb begin
    for (int i = 0; i < 15; i++) begin
      thermometer[i]  = code[7:4] > i[3:0];
      unary_select[i] = segment == 4'(i + 1);
      unary_on[i]     = thermometer[i] & ~unary_select[i];
    end
  end

  // BINARY PASS-THROUGH
  assign binary_on = code[3:0];

endmodule
