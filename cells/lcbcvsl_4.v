// lcbcvsl_4 model
`timescale 1ns / 1ps
`celldefine
module lcbcvsl_4 (CLK, Y);
  input CLK;
  output Y;

  not (Y, CLK);

  // Delays and limits from lib/urlac_*.lib, min:typ:max over the corners at the second slew and load of each table,
  // written by python3 -m urlac.characterise.specify
  specify
    (CLK => Y) = (0.294:0.472:0.817, 0.485:0.677:1.092);
  endspecify
endmodule
`endcelldefine
