`timescale 1ns/1ps
`celldefine
module wolt_nand2_1 (Y, A, B);
  output Y;
  input A;
  input B;

  assign Y = ~(A&B);

  specify
    (A => Y) = (0.0792515, 0.0788029);
    (B => Y) = (0.0837966, 0.0816028);
  endspecify
endmodule
`endcelldefine
