// pglatch model
`timescale 1ns / 1ps
`celldefine
module pglatch (D, CLK, Q);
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
    (D => Q) = (0.175:0.245:0.370, 0.174:0.235:0.345);
    (posedge CLK => (Q +: D)) = (0.202:0.281:0.422, 0.162:0.235:0.360);
    $setuphold(negedge CLK, D, 0.209:0.234:0.259, -0.102:-0.091:-0.066);
    $width(posedge CLK, 0.677:0.677:0.677);
  endspecify
endmodule
`endcelldefine
