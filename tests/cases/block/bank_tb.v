// Register bank testbench
`timescale 1ns / 1ps
module bank_tb;
  reg clk;
  reg [15:0] d;
  reg [15:0] held;
  reg mode;
  reg [3:0] mode_held;
  reg clk_pg;
  reg [3:0] pg_d;
  reg [3:0] pg_held;
  reg [7:0] cv_d;
  reg [7:0] cv_held;
  wire [15:0] q;
  wire [3:0] mode_q;
  wire [1:0] id;
  wire clk_h;
  wire [3:0] pg_q;
  wire [7:0] cv_q;
  integer errors = 0;
  integer step;

  bank dut (.clk(clk), .d(d), .q(q), .mode(mode), .mode_q(mode_q), .id(id), .clk_h(clk_h), .clk_pg(clk_pg), .pg_d(pg_d), .pg_q(pg_q),
           .cv_d(cv_d), .cv_q(cv_q));

  initial begin
    // Pass alternating, inverted and walking patterns while clk is high
    clk = 1;
    mode = 0;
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

    // Write both values into the mode group: every mode_q is ~mode
    for (step = 0; step < 3; step = step + 1) begin
      mode = step[0];
      #1;
      if (mode_q !== {4{~mode}}) begin
        $display("bank_tb: transparent, mode %b gives mode_q %b", mode, mode_q);
        errors = errors + 1;
      end
    end

    // Pass every reference pattern while clk_pg is high, with clk low
    clk = 0;
    clk_pg = 1;
    for (step = 0; step < 6; step = step + 1) begin
      pg_d = (step < 2) ? {2{step[0], ~step[0]}} : 4'd1 << (step - 2);
      #1;
      if (pg_q !== ~pg_d) begin
        $display("bank_tb: clk_pg high, pg_d %b gives pg_q %b", pg_d, pg_q);
        errors = errors + 1;
      end
    end

    // Close the reference latches and change pg_d: pg_q must hold, then follow when reopened
    pg_held = pg_q;
    clk_pg = 0;
    #1;
    pg_d = ~pg_d;
    #1;
    if (pg_q !== pg_held) begin
      $display("bank_tb: clk_pg low, pg_q moved from %b to %b", pg_held, pg_q);
      errors = errors + 1;
    end
    clk_pg = 1;
    #1;
    if (pg_q !== ~pg_d) begin
      $display("bank_tb: clk_pg reopened, pg_d %b gives pg_q %b", pg_d, pg_q);
      errors = errors + 1;
    end
    // Pass the converted bits while clk is low, which lcbcvsl_4 turns into their open clock
    for (step = 0; step < 10; step = step + 1) begin
      cv_d = (step < 2) ? {4{step[0], ~step[0]}} : 8'd1 << (step - 2);
      #1;
      if (cv_q !== ~cv_d) begin
        $display("bank_tb: clk low, cv_d %b gives cv_q %b", cv_d, cv_q);
        errors = errors + 1;
      end
    end

    // Raise clk: the converted bits must hold while cv_d changes
    cv_held = cv_q;
    clk = 1;
    #1;
    cv_d = ~cv_d;
    #1;
    if (cv_q !== cv_held) begin
      $display("bank_tb: clk high, cv_q moved from %b to %b", cv_held, cv_q);
      errors = errors + 1;
    end

    // Close the latches and change d and mode: q and mode_q must hold
    held = q;
    mode_held = mode_q;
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
    mode = ~mode;
    #1;
    if (q !== held) begin
      $display("bank_tb: closed, q moved from %h to %h", held, q);
      errors = errors + 1;
    end
    if (mode_q !== mode_held) begin
      $display("bank_tb: closed, mode_q moved from %b to %b", mode_held, mode_q);
      errors = errors + 1;
    end

    // Open the latches again: the new mode must reach mode_q
    clk = 1;
    #1;
    if (mode_q !== {4{~mode}} || q !== ~d) begin
      $display("bank_tb: reopened, mode %b gives mode_q %b and d %h gives q %h", mode, mode_q, d, q);
      errors = errors + 1;
    end
    $display("bank_tb: mode_q %b after mode %b", mode_q, mode);
    $display("bank_tb: id %b", id);
    $display("bank_tb: %0d errors", errors);
    $finish;
  end
endmodule
