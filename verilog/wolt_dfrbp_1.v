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
    (posedge CLK => (Q : D)) = (0.227226, 0.221582);
    (posedge CLK => (Q_N : D)) = (0.269702, 0.269869);
    (negedge RESET_B => (Q : 1'b0)) = (0.264509, 0.264509);
    (negedge RESET_B => (Q_N : 1'b0)) = (0.305974, 0.305974);
    $setuphold (posedge CLK, posedge D, -0.00155696, 0.0618381);
    $setuphold (posedge CLK, negedge D, 0.030098, 0.00286416);
    $recrem (posedge RESET_B, posedge CLK, -0.0258572, 0.0572323);
    $width (posedge CLK, 0.122912);
    $width (negedge CLK, 0.132936);
    $width (negedge RESET_B, 0.215277);
  endspecify
endmodule
`endcelldefine
