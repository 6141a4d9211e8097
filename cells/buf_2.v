// buf_2 model
`timescale 1ns / 1ps
`celldefine
module buf_2 (A, Y);
  input A;
  output Y;

  buf (Y, A);

  // Delays and limits from lib/urlac_*.lib, min:typ:max over the corners at the second slew and load of each table,
  // written by python3 -m urlac.characterise.specify
  specify
    (A => Y) = (0.117:0.151:0.211, 0.131:0.164:0.222);
  endspecify
endmodule
`endcelldefine
