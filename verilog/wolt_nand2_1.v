`timescale 1ns/1ps
`celldefine
module wolt_nand2_1 (Y, A, B);
  output Y;
  input A;
  input B;

  assign Y = ~(A&B);

  specify
    (A => Y) = (0.0785571, 0.0699824);
    (B => Y) = (0.0837851, 0.0727411);
  endspecify
endmodule
`endcelldefine
