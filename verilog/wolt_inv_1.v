`timescale 1ns/1ps
`celldefine
module wolt_inv_1 (Y, A);
  output Y;
  input A;

  assign Y = ~A;

  specify
    (A => Y) = (0.0732118, 0.0670898);
  endspecify
endmodule
`endcelldefine
