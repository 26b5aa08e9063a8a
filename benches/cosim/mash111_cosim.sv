// Packs mash111 into one input and one output vector for ngspice's d_cosim.
`timescale 1ps / 1ps

module mash111_cosim (
  input  logic [22:0] in,    // {clk, rst_n, n_int[4:0], frac[15:0]}
  output logic [4:0]  out    // p[4:0]
);

  mash111 modulator (
    .clk   (in[22]),
    .rst_n (in[21]),
    .n_int (in[20:16]),
    .frac  (in[15:0]),
    .p     (out)
  );

endmodule
