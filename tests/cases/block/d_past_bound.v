// Planted: inv_1 drive_0 writes three wplatch D pins, one more than inv_1's D-pin bound of 2
module bank (clk, d, q, id, clk_h);
  input [0:0] d;
  output [2:0] q;
  input clk;
  wire [0:0] written;
  output clk_h;
  output [1:0] id;

  wire tie_hi, tie_lo;

  // One data bit, driven by inv_1 into three wplatch
  inv_1 drive_0 (.A(d[0]), .Y(written[0]));
  wplatch latch_0 (.D(written[0]), .CLK(clk), .Q(q[0]));
  wplatch latch_1 (.D(written[0]), .CLK(clk), .Q(q[1]));
  wplatch latch_2 (.D(written[0]), .CLK(clk), .Q(q[2]));

  // Identity word 01, from tiehl through inv_1
  tiehl tie (.HI(tie_hi), .LO(tie_lo));
  inv_1 id_0 (.A(tie_lo), .Y(id[0]));
  inv_1 id_1 (.A(tie_hi), .Y(id[1]));

  // Inverted clock at VDDH swing, from lcbso_4
  lcbso_4 clock (.CLK(clk), .Y(clk_h));
endmodule
