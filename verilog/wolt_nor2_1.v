`timescale 1ns/1ps
`celldefine
module wolt_nor2_1 (Y, A, B);
  output Y;
  input A;
  input B;

  assign Y = ~(A|B);

  specify
    (A => Y) = (0.0822262, 0.0777584);
    (B => Y) = (0.079608, 0.0729773);
  endspecify
endmodule
`endcelldefine
