`timescale 1ns / 1ps
module sequencer_rows_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic row = 1'b0;
  logic force_conv = 1'b0;
  logic q = 1'b0;
  logic rise = 1'b0;
  logic fall = 1'b0;
  logic shr, shs, det_en_r, det_en_s, az, thp, thn, sr, sf, pd_n, run, rst, valid, repeat_flag;
  logic [9:0] code;
  int failures = 0;
  int conversions = 0;
  logic early_copy;

  sequencer dut (.*);

  always #50 clk = !clk;
  always @(posedge valid) conversions++;

  task automatic strobe_row(input int gap_cycles);
    repeat (gap_cycles) @(posedge clk);
    #10 row = 1'b1;
    @(posedge clk);
    #10 row = 1'b0;
    repeat (2) @(posedge clk);
    #10 early_copy = det_en_r;
    repeat (116) @(posedge clk);
  endtask

  task automatic expect_early_copy(input logic wanted, input string what);
    if (early_copy !== wanted) begin
      $display("FAIL detector side r in cycle 2 of the %s: %b, expected %b", what, early_copy, wanted);
      failures++;
    end
  endtask

  task automatic expect_conversions(input int wanted, input string what);
    if (conversions != wanted) begin
      $display("FAIL %s: %0d conversions, expected %0d", what, conversions, wanted);
      failures++;
    end
  endtask

  task automatic expect_code(input logic [9:0] wanted, input string what);
    if (code !== wanted) begin
      $display("FAIL code for %s: %0d, expected %0d", what, code, wanted);
      failures++;
    end
  endtask

  initial begin
    #120 rst_n = 1'b1;

    strobe_row(2);
    expect_conversions(1, "first row after reset");
    expect_early_copy(1'b1, "first row after reset");

    strobe_row(0);
    expect_early_copy(1'b0, "second row");
    for (int n = 1; n < 15; n++)
      strobe_row(0);
    expect_conversions(1, "fifteen repeated rows");

    strobe_row(0);
    expect_conversions(2, "row after fifteen repeats");

    strobe_row(0);
    expect_conversions(2, "repeated row after a conversion");

    strobe_row(1700);
    expect_conversions(3, "row after 1800 cycles without an auto-zero");

    strobe_row(1500);
    expect_conversions(3, "row 1632 cycles after the auto-zero");

    force_conv = 1'b1;
    q = 1'b1;
    strobe_row(0);
    force_conv = 1'b0;
    q = 1'b0;
    expect_conversions(4, "forced row");
    expect_code(10'd1023, "all ones");

    fall = 1'b1;
    strobe_row(0);
    fall = 1'b0;
    expect_conversions(5, "row that fell beyond the threshold");
    expect_code(10'd0, "all zeros");

    $display("%0d passed, %0d failed", 12 - failures, failures);
    $finish;
  end

endmodule
