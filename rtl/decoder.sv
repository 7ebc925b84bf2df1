// Tauquad phase decoder

`timescale 1ps/1ps

module decoder (
  input  logic        upd_clk,
  input  logic        rst_n,
  input  logic [7:0]  code,
  output logic [17:0] seg_i,
  output logic [17:0] seg_q
);

  // Quadrant and position
  logic [5:0] position;
  logic [1:0] quadrant;
  assign position = code[5:0];
  assign quadrant = code[7:6];

  // Half-weights, (w - 1) / 2 of each magnitude
  logic [5:0] half_i, half_q;
  assign half_i = quadrant[0] ? position : 6'd63 - position;
  assign half_q = quadrant[0] ? 6'd63 - position : position;

  // Signs: I negative in quadrants 1 and 2, Q in 2 and 3
  logic positive_i, positive_q;
  assign positive_i = (quadrant == 2'd0) || (quadrant == 2'd3);
  assign positive_q = !quadrant[1];

  // Steering words, 2n - 127 = signed weight
  logic [6:0] word_i, word_q;
  assign word_i = positive_i ? 7'd64 + 7'(half_i) : 7'd63 - 7'(half_i);
  assign word_q = positive_q ? 7'd64 + 7'(half_q) : 7'd63 - 7'(half_q);

  // Expand binary bits and thermometer count
  function automatic logic [17:0] segments(input logic [6:0] word);
    logic [17:0] bits;
    bits[2:0] = word[2:0];
    for (int k = 0; k < 15; k++)
      bits[3 + k] = (4'(k) < word[6:3]);
    return bits;
  endfunction

  logic [17:0] next_i, next_q;
  assign next_i = segments(word_i);
  assign next_q = segments(word_q);

  // Register both words in one bank so each code change lands whole
  always_ff @(posedge upd_clk or negedge rst_n) begin
    if (!rst_n) begin
      seg_i <= 18'h3ffff;
      seg_q <= 18'h007f8;
    end else begin
      seg_i <= next_i;
      seg_q <= next_q;
    end
  end

endmodule
