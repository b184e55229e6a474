// Self-checking testbench of the segment decoder and its reset test.
`timescale 1ns / 1ps

module idac8_logic_tb;

  logic [7:0]  code;
  logic        test_en;
  logic        strobe;
  logic        rst_n;
  logic [14:0] unary_on;
  logic [14:0] unary_select;
  logic [3:0]  binary_on;

  idac8_logic dut (
    .code         (code),
    .test_en      (test_en),
    .strobe       (strobe),
    .rst_n        (rst_n),
    .unary_on     (unary_on),
    .unary_select (unary_select),
    .binary_on    (binary_on)
  );

  int unsigned expected_segment;  // 0 for none, else the segment on ITEST
  int unsigned checks;
  int unsigned failures;
  int unsigned reset_unknowns;
  integer      seed;

  // EXPECTED OUTPUTS
  // The thermometer is a shifted mask here rather than the RTL's comparison.
  function automatic logic [14:0] expected_select(input int unsigned segment);
    return segment == 0 ? 15'd0 : 15'd1 << (segment - 1);
  endfunction

  function automatic logic [14:0] expected_on(input logic [7:0] value, input int unsigned segment);
    logic [14:0] level;
    level = 15'h7fff >> (15 - value[7:4]);
    return level & ~expected_select(segment);
  endfunction

  function automatic int unsigned unknown_bits(input logic [33:0] value);
    int unsigned count = 0;
    for (int i = 0; i < 34; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // CHECKS
  task automatic check(input string step);
    logic [14:0] on_wanted;
    logic [14:0] select_wanted;
    #2;
    checks++;
    on_wanted = expected_on(code, expected_segment);
    select_wanted = expected_select(expected_segment);
    if (unary_on !== on_wanted || unary_select !== select_wanted || binary_on !== code[3:0]) begin
      failures++;
      if (failures <= 10)
        $display("mismatch at %0t ns after %s: code %h test_en %b rst_n %b, unary_on %h want %h, unary_select %h want %h, binary_on %h want %h",
                 $time, step, code, test_en, rst_n, unary_on, on_wanted, unary_select, select_wanted,
                 binary_on, code[3:0]);
    end
  endtask

  // Every output must be known once reset has acted and CODE is known.
  task automatic check_known(input string step);
    int unsigned count;
    #2;
    count = unknown_bits({unary_on, unary_select, binary_on});
    if (count != 0) begin
      reset_unknowns += count;
      $display("unknown outputs at %0t ns after %s: %0d bits", $time, step, count);
    end
  endtask

  // The selection alone must be known while CODE is still unknown.
  task automatic check_select_known(input string step);
    int unsigned count;
    #2;
    count = unknown_bits({19'd0, unary_select});
    if (count != 0) begin
      reset_unknowns += count;
      $display("unknown selection at %0t ns after %s: %0d bits", $time, step, count);
    end
  endtask

  // STIMULUS
  task automatic set_code(input logic [7:0] value);
    code = value;
    check("code");
  endtask

  task automatic set_test(input logic value);
    test_en = value;
    if (value == 1'b0) expected_segment = 0;
    check("test_en");
  endtask

  task automatic set_reset(input logic value);
    rst_n = value;
    if (value == 1'b0) expected_segment = 0;
    check("rst_n");
  endtask

  task automatic raise_strobe();
    #3 strobe = 1'b1;
    if (rst_n === 1'b1 && test_en === 1'b1) expected_segment = (expected_segment + 1) % 16;
    check("strobe rise");
  endtask

  task automatic lower_strobe();
    #43 strobe = 1'b0;
    check("strobe fall");
  endtask

  task automatic pulse_strobe();
    raise_strobe();
    lower_strobe();
  endtask

  // Reset from the present state, with every other input unknown during it
  task automatic reset_from_here(input logic [7:0] next_code, input logic next_test);
    rst_n = 1'b0;
    expected_segment = 0;
    #1 code = 'x;
    test_en = 'x;
    strobe = 'x;
    check_select_known("reset with unknown inputs");
    strobe = 1'b1;
    check_select_known("strobe rise in reset");
    strobe = 'x;
    check_select_known("unknown strobe in reset");
    code = next_code;
    test_en = next_test;
    strobe = 1'b0;
    check_known("known inputs in reset");
    check("known inputs in reset");
    set_reset(1'b1);
    check_known("reset release");
  endtask

  initial begin
    expected_segment = 0;
    checks = 0;
    failures = 0;
    reset_unknowns = 0;
    seed = 8;

    // RESET BEFORE ANY INPUT IS KNOWN
    // RST_N is asserted 1 ns in, so the counter sees its falling edge after the simulator has
    // started every process.
    #1 rst_n = 1'b0;
    check_select_known("first reset");
    strobe = 1'b1;
    check_select_known("strobe rise in first reset");
    strobe = 1'b0;
    test_en = 1'b1;
    check_select_known("test_en in first reset");
    test_en = 'x;
    strobe = 'x;
    check_select_known("unknown inputs in first reset");
    code = 8'h00;
    test_en = 1'b0;
    strobe = 1'b0;
    check_known("known inputs in first reset");
    check("first reset");
    set_reset(1'b1);
    check_known("first reset release");

    // EVERY CODE
    for (int value = 0; value < 256; value++) set_code(value[7:0]);
    pulse_strobe();
    set_code(8'hff);

    // TEST MODE OVER EVERY SEGMENT AND THE WRAP
    // Every code is checked at each selection, none included.
    set_code(8'h93);
    set_test(1'b1);
    for (int step = 0; step < 17; step++) begin
      for (int value = 0; value < 256; value++) set_code(value[7:0]);
      set_code(8'h93);
      pulse_strobe();
    end

    // EXIT AND ENTRY MID-CODE
    set_test(1'b0);
    for (int segment = 1; segment <= 15; segment++) begin
      set_code(8'(segment * 17));
      set_test(1'b1);
      for (int step = 0; step < segment; step++) pulse_strobe();
      set_code(8'(255 - segment * 16));
      set_test(1'b0);
      pulse_strobe();
    end

    // STROBES OUTSIDE TEST MODE AND DURING RESET
    set_test(1'b0);
    repeat (3) pulse_strobe();
    set_test(1'b1);
    set_reset(1'b0);
    repeat (3) pulse_strobe();
    set_reset(1'b1);
    pulse_strobe();

    // RESET AT EVERY COUNT AND DURING A STROBE
    for (int segment = 0; segment < 16; segment++) begin
      set_test(1'b0);
      set_test(1'b1);
      for (int step = 0; step < segment; step++) pulse_strobe();
      reset_from_here(8'(segment * 16 + 5), 1'b1);
      pulse_strobe();
    end
    raise_strobe();
    set_reset(1'b0);
    lower_strobe();
    set_reset(1'b1);
    reset_from_here(8'h7e, 1'b0);

    // RANDOM SEQUENCE
    for (int step = 0; step < 4000; step++) begin
      case ($unsigned($random(seed)) % 8)
        0, 1, 2: set_code(8'($random(seed)));
        3, 4, 5: pulse_strobe();
        6: set_test(~test_en);
        7: begin
          set_reset(1'b0);
          if ($random(seed) & 1) pulse_strobe();
          set_reset(1'b1);
        end
      endcase
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("logic bench done");
    $finish;
  end

endmodule
