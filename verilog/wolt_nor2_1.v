`timescale 1ns/1ps
`celldefine
module wolt_nor2_1 (Y, A, B);
  output Y;
  input A;
  input B;

  assign Y = ~(A|B);
endmodule
`endcelldefine
