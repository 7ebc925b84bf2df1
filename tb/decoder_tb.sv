// Decoder testbench

`timescale 1ns/1ps

module decoder_tb;

  localparam int Codes = 256;

  logic        upd_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  code = 8'd0;
  logic [17:0] seg_i, seg_q;

  decoder dut (.upd_clk(upd_clk), .rst_n(rst_n), .code(code), .seg_i(seg_i), .seg_q(seg_q));

  // Update clock, 250 MHz
  always #2 upd_clk = ~upd_clk;

  // Reference weight law of the specification
  function automatic int weight_i(input int c);
    int x, q, magnitude;
    x = c % 64;
    q = c / 64;
    magnitude = (q % 2 == 0) ? 127 - 2 * x : 1 + 2 * x;
    return (q == 1 || q == 2) ? -magnitude : magnitude;
  endfunction

  function automatic int weight_q(input int c);
    int x, q, magnitude;
    x = c % 64;
    q = c / 64;
    magnitude = (q % 2 == 0) ? 1 + 2 * x : 127 - 2 * x;
    return (q == 2 || q == 3) ? -magnitude : magnitude;
  endfunction

  // Slice weights in SEG bit order
  function automatic int slice_weight(input int bit_index);
    return (bit_index < 3) ? (1 << bit_index) : 8;
  endfunction

  // Expected segments: binary bits of n, then a thermometer of n / 8
  function automatic logic [17:0] expected_segments(input int weight);
    int n;
    logic [17:0] bits;
    n = (weight + 127) / 2;
    for (int k = 0; k < 3; k++) bits[k] = ((n >> k) & 1) != 0;
    for (int k = 0; k < 15; k++) bits[3 + k] = (k < (n >> 3));
    return bits;
  endfunction

  // Signed weight that a segment word steers
  function automatic int steered_weight(input logic [17:0] bits);
    int total = 0;
    for (int k = 0; k < 18; k++) total += bits[k] ? slice_weight(k) : -slice_weight(k);
    return total;
  endfunction

  function automatic int unknown_bits(input logic [17:0] a, input logic [17:0] b);
    int count = 0;
    for (int k = 0; k < 18; k++) begin
      if ($isunknown(a[k])) count++;
      if ($isunknown(b[k])) count++;
    end
    return count;
  endfunction

  // Check one registered code, return 1 on a mismatch
  function automatic int check_code(input int c);
    logic [17:0] want_i, want_q;
    want_i = expected_segments(weight_i(c));
    want_q = expected_segments(weight_q(c));
    if (unknown_bits(seg_i, seg_q) != 0 || seg_i !== want_i || seg_q !== want_q
        || steered_weight(seg_i) != weight_i(c) || steered_weight(seg_q) != weight_q(c)) begin
      $display("mismatch at code %0d: seg_i %b (want %b), seg_q %b (want %b)", c, seg_i, want_i, seg_q, want_q);
      return 1;
    end
    return 0;
  endfunction

  int failures = 0;
  int unknown_after_reset = 0;
  int checked[Codes];
  int previous = 0;
  int next_code;

  initial begin
    for (int c = 0; c < Codes; c++) checked[c] = 0;

    // Reset from power-up with no clock edge
    $display("reset test: asynchronous reset from power-up");
    #1 rst_n = 1'b0;
    #1;
    unknown_after_reset += unknown_bits(seg_i, seg_q);
    failures += check_code(0) ? 1 : 0;
    @(negedge upd_clk) rst_n = 1'b1;

    // Visit every code once, each from a different previous code
    $display("code test: %0d codes in a scrambled order", Codes);
    for (int step = 0; step < Codes; step++) begin
      next_code = (step * 101 + 37) % Codes;
      @(negedge upd_clk) code = 8'(next_code);
      @(posedge upd_clk) #0.5;
      failures += check_code(next_code);
      checked[next_code] = 1;
      previous = next_code;
    end

    // Reset again between clock edges at a nonzero code
    $display("reset test: asynchronous reset at code %0d", previous);
    @(negedge upd_clk) #0.7 rst_n = 1'b0;
    #0.3;
    unknown_after_reset += unknown_bits(seg_i, seg_q);
    failures += check_code(0) ? 1 : 0;
    #2 rst_n = 1'b1;

    // Count codes never checked
    for (int c = 0; c < Codes; c++)
      if (!checked[c]) failures++;

    $display("failures = %0d", failures);
    $display("unknown_after_reset = %0d", unknown_after_reset);
    $display("decoder bench done");
    $finish;
  end

endmodule
