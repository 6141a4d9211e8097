// tap model
`timescale 1ns / 1ps
`celldefine
module tap ();
endmodule
`endcelldefine
