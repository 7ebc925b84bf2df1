// Decoder co-simulation wrapper

`timescale 1ps/1ps

// Split the outputs in two words, because the Icarus bridge stalls on a port wider than 32 bits
module decoder_cosim (
  input  wire [9:0]  pins,
  output wire [17:0] seg_q,
  output wire [17:0] seg_i
);

  decoder core (
    .upd_clk(pins[9]),
    .rst_n(pins[8]),
    .code(pins[7:0]),
    .seg_i(seg_i),
    .seg_q(seg_q)
  );

endmodule
