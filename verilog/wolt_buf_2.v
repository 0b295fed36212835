`timescale 1ns/1ps
`celldefine
module wolt_buf_2 (X, A);
  output X;
  input A;

  assign X = A;

  specify
    (A => X) = (0.0914001, 0.0939251);
  endspecify
endmodule
`endcelldefine
