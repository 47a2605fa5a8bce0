// Reset test of euptrim_ctrl in Icarus: from power-up (every register unknown) one RST_N pulse must
// leave every output known, and they must stay known through calibration and after DONE, with the
// comparator input from a fixed-seed random sequence and CLK running. Counts the samples at which
// any output bit is X or Z; prints 'unknown_outputs = N'.
`timescale 1ns / 1ps
module tb_reset;
  logic clk = 1'b0, rst_n = 1'b1, cmp = 1'b0;
  logic [6:0] trim;
  logic cal, cmpclk, done;
  int unknown = 0;
  int seed = 7;
  euptrim_ctrl dut (.clk, .rst_n, .cmp, .trim, .cal, .cmpclk, .done);

  task automatic sample(input string when);
    if ((^{trim, cal, cmpclk, done}) === 1'bx) begin
      unknown++;
      $display("unknown output %s at %0t: trim %b cal %b cmpclk %b done %b", when, $time, trim,
               cal, cmpclk, done);
    end
  endtask

  initial begin
    #100 rst_n = 1'b0;            // RST_N falls: asynchronous reset, no clock yet
    #100 sample("in reset, before any clock");
    repeat (3) begin #25000 clk = 1'b1; #1 sample("in reset, CLK high"); #24999 clk = 1'b0; #1 sample("in reset, CLK low"); end
    rst_n = 1'b1;
    repeat (30) begin
      cmp = $random(seed);
      #25000 clk = 1'b1; #1 sample("CLK high");
      #24999 clk = 1'b0; #1 sample("CLK low");
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
