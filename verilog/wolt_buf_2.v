`timescale 1ns/1ps
`celldefine
module wolt_buf_2 (X, A);
  output X;
  input A;

  assign X = A;
endmodule
`endcelldefine
