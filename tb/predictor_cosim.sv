// The predictor generator's RTL with one-bit ports, for ngspice's d_cosim in the image bench.
`timescale 1ns / 1ps

module predictor_cosim (
  input  logic clk, rst_n, re, we,
  input  logic nsel0, nsel1, nsel2,
  input  logic dout0, dout1, dout2, dout3, dout4, dout5, dout6, dout7,
  input  logic dout8, dout9, dout10, dout11, dout12, dout13, dout14, dout15,
  output logic pred0, pred1, pred2, pred3, pred4, pred5, pred6, pred7
);
  predictor generator (
    .clk, .rst_n, .re, .we,
    .nsel({nsel2, nsel1, nsel0}),
    .dout({dout15, dout14, dout13, dout12, dout11, dout10, dout9, dout8,
           dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0}),
    .pred({pred7, pred6, pred5, pred4, pred3, pred2, pred1, pred0})
  );
endmodule
