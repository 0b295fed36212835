`timescale 1ns/1ps
`celldefine
module wolt_aoi21_1 (Y, A1, A2, B1);
  output Y;
  input A1;
  input A2;
  input B1;

  assign Y = ~((A1&A2)|B1);

  specify
    (A1 => Y) = (0.0965711, 0.105626);
    (A2 => Y) = (0.101911, 0.108879);
    (B1 => Y) = (0.0904292, 0.0771702);
  endspecify
endmodule
`endcelldefine
