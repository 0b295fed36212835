`timescale 1ns/1ps
`celldefine
module wolt_nor2_1 (Y, A, B);
  output Y;
  input A;
  input B;

  assign Y = ~(A|B);

  specify
    (A => Y) = (0.0834081, 0.0771007);
    (B => Y) = (0.0808, 0.0725286);
  endspecify
endmodule
`endcelldefine
