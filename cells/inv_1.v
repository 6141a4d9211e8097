// inv_1 model
`timescale 1ns / 1ps
`celldefine
module inv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
