//=================================================================================================
// tb_reset.sv  reset test of euptrim_ctrl from unknown state
//=================================================================================================
`timescale 1ns / 1ps
module tb_reset;
  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp   = 1'b0;
  logic [6:0] trim;
  logic       cal, cmpclk, done;
  int         unknown = 0;
  int         seed    = 7;

  euptrim_ctrl dut (.clk, .rst_n, .cmp, .trim, .cal, .cmpclk, .done);

  //---- unknown output count
  task automatic sample(input string when);
    if ((^{trim, cal, cmpclk, done}) === 1'bx) begin
      unknown++;
      $display("unknown output %s at %0t: trim %b cal %b cmpclk %b done %b", when, $time, trim,
               cal, cmpclk, done);
    end
  endtask

  initial begin
    //---- reset with no clock, then three periods in reset
    // Every register starts unknown, and RST_N must clear them asynchronously.
    #100 rst_n = 1'b0;
    #100 sample("in reset, before any clock");
    repeat (3) begin
      #25000 clk = 1'b1;
      #1     sample("in reset, CLK high");
      #24999 clk = 1'b0;
      #1     sample("in reset, CLK low");
    end

    //---- calibration and after DONE, fixed-seed comparator
    rst_n = 1'b1;
    repeat (30) begin
      cmp = $random(seed);
      #25000 clk = 1'b1;
      #1     sample("CLK high");
      #24999 clk = 1'b0;
      #1     sample("CLK low");
    end

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
