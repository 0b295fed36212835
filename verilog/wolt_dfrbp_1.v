`timescale 1ns/1ps
`celldefine
module wolt_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
  output Q;
  output Q_N;
  input CLK;
  input D;
  input RESET_B;

  reg state;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      state <= 1'b0;
    else
      state <= D;

  assign Q = state;
  assign Q_N = ~state;

  specify
    (posedge CLK => (Q : D)) = (0.218705, 0.220551);
    (posedge CLK => (Q_N : D)) = (0.268448, 0.262216);
    (negedge RESET_B => (Q : 1'b0)) = (0.270169, 0.270169);
    (negedge RESET_B => (Q_N : 1'b0)) = (0.311192, 0.311192);
    $setuphold (posedge CLK, posedge D, -0.0101587, 0.0607663);
    $setuphold (posedge CLK, negedge D, 0.0308657, 0.00171867);
    $recrem (posedge RESET_B, posedge CLK, -0.035781, 0.0648404);
    $width (posedge CLK, 0.12136);
    $width (negedge CLK, 0.128436);
    $width (negedge RESET_B, 0.220055);
  endspecify
endmodule
`endcelldefine
