`timescale 1ns/1ps
`celldefine
module wolt_inv_1 (Y, A);
  output Y;
  input A;

  assign Y = ~A;

  specify
    (A => Y) = (0.0744487, 0.0667096);
  endspecify
endmodule
`endcelldefine
