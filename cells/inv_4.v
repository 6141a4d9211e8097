// inv_4 model
`timescale 1ns / 1ps
`celldefine
module inv_4 (A, Y);
  input A;
  output Y;

  not (Y, A);

  // Delays and limits from lib/urlac_*.lib, min:typ:max over the corners at the second slew and load of each table,
  // written by python3 -m urlac.characterise.specify
  specify
    (A => Y) = (0.077:0.094:0.121, 0.061:0.079:0.108);
  endspecify
endmodule
`endcelldefine
