`timescale 1ns/1ps
`celldefine
module wolt_aoi21_1 (Y, A1, A2, B1);
  output Y;
  input A1;
  input A2;
  input B1;

  assign Y = ~((A1&A2)|B1);
endmodule
`endcelldefine
