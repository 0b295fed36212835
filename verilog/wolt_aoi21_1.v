`timescale 1ns/1ps
`celldefine
module wolt_aoi21_1 (Y, A1, A2, B1);
  output Y;
  input A1;
  input A2;
  input B1;

  assign Y = ~((A1&A2)|B1);

  specify
    (A1 => Y) = (0.093886, 0.0923573);
    (A2 => Y) = (0.0992631, 0.0954339);
    (B1 => Y) = (0.0916616, 0.0729211);
  endspecify
endmodule
`endcelldefine
