// lcbso_4 model
`timescale 1ns / 1ps
`celldefine
module lcbso_4 (CLK, Y);
  input CLK;
  output Y;

  not (Y, CLK);

  // Delays and limits from lib/urlac_*.lib, min:typ:max over the corners at the second slew and load of each table,
  // written by python3 -m urlac.characterise.specify
  specify
    (CLK => Y) = (0.276:0.433:0.741, 0.111:0.151:0.307);
  endspecify
endmodule
`endcelldefine
