// inv_1 model
`timescale 1ns / 1ps
`celldefine
module inv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);

  // Delays and limits from lib/urlac_*.lib, min:typ:max over the corners at the second slew and load of each table,
  // written by python3 -m urlac.characterise.specify
  specify
    (A => Y) = (0.081:0.099:0.128, 0.065:0.084:0.115);
  endspecify
endmodule
`endcelldefine
