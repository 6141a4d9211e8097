// wplatch model
`timescale 1ns / 1ps
`celldefine
module wplatch (D, CLK, Q);
  input D;
  input CLK;
  output Q;
  reg Q;

  always @(CLK or D)
    if (CLK)
      Q = D;
endmodule
`endcelldefine
