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

  // Delays and limits from lib/urlac_*.lib, min:typ:max over the corners at the second slew and load of each table,
  // written by python3 -m urlac.characterise.specify
  specify
    (D => Q) = (0.279:0.523:1.108, 1.345:1.950:3.168);
    (posedge CLK => (Q +: D)) = (0.361:0.597:1.167, 1.274:1.909:3.145);
    $setuphold(negedge CLK, D, 0.684:1.071:1.837, -0.847:-0.445:-0.255);
    $width(posedge CLK, 0.736:1.114:1.854);
  endspecify
endmodule
`endcelldefine
