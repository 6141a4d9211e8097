// Register bank testbench
`timescale 1ns / 1ps
module bank_tb;
  reg clk;
  reg [15:0] d;
  reg [15:0] held;
  wire [15:0] q;
  wire [1:0] id;
  wire clk_h;
  integer errors = 0;
  integer step;

  bank dut (.clk(clk), .d(d), .q(q), .id(id), .clk_h(clk_h));

  initial begin
    // Pass alternating, inverted and walking patterns while clk is high
    clk = 1;
    for (step = 0; step < 18; step = step + 1) begin
      if (step == 0) d = 16'haa55;
      else if (step == 1) d = ~16'haa55;
      else d = 16'd1 << (step - 2);
      #1;
      if (q !== ~d) begin
        $display("bank_tb: transparent, d %h gives q %h", d, q);
        errors = errors + 1;
      end
    end

    // Close the latches and change d: q must hold
    held = q;
    if (clk_h !== 1'b0) begin
      $display("bank_tb: clk high gives clk_h %b", clk_h);
      errors = errors + 1;
    end
    clk = 0;
    #1;
    if (clk_h !== 1'b1) begin
      $display("bank_tb: clk low gives clk_h %b", clk_h);
      errors = errors + 1;
    end
    d = ~d;
    #1;
    if (q !== held) begin
      $display("bank_tb: closed, q moved from %h to %h", held, q);
      errors = errors + 1;
    end
    $display("bank_tb: id %b", id);
    $display("bank_tb: %0d errors", errors);
    $finish;
  end
endmodule
