`timescale 1ns/1ps
`celldefine
module wolt_buf_2 (X, A);
  output X;
  input A;

  assign X = A;

  specify
    (A => X) = (0.0916552, 0.0946499);
  endspecify
endmodule
`endcelldefine
