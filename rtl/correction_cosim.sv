// Correction logic for d_cosim
`timescale 1ns/1ps

module correction_cosim (
  input  [0:16] in,
  output [0:8]  out
);

  correction correction (
    .clk   (in[0]),
    .rst_n (in[1]),
    .hi    ({in[12], in[10], in[8], in[6], in[4], in[2]}),
    .lo    ({in[13], in[11], in[9], in[7], in[5], in[3]}),
    .flash ({in[16], in[15], in[14]}),
    .valid (out[0]),
    .dout  (out[1:8])
  );

endmodule
