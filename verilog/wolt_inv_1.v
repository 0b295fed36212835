`timescale 1ns/1ps
`celldefine
module wolt_inv_1 (Y, A);
  output Y;
  input A;

  assign Y = ~A;
endmodule
`endcelldefine
