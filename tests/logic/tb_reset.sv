//=================================================================================================
// tb_reset.sv  reset test of euptrim_ctrl from unknown state
//=================================================================================================
`timescale 1ns / 1ps
module tb_reset;
  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp   = 1'b0;
  logic       pd    = 1'b1;
  logic [7:0] d     = 8'hxx;
  logic [6:0] trim;
  logic [7:0] dl;
  logic       cal, cmpclk, done, pdo;
  int         unknown = 0;
  int         seed    = 7;

  euptrim_ctrl dut (.clk, .rst_n, .cmp, .pd, .d, .trim, .cal, .cmpclk, .done, .pdo, .dl);

  //---- unknown output count
  task automatic sample(input string when);
    if ((^{trim, cal, cmpclk, done, pdo, dl}) === 1'bx) begin
      unknown++;
      $display("unknown output %s at %0t: trim %b cal %b cmpclk %b done %b pdo %b dl %b", when,
               $time, trim, cal, cmpclk, done, pdo, dl);
    end
  endtask

  // one CLK period with a fixed-seed comparator and code, sampled in both halves
  task automatic period(input string when);
    cmp = $random(seed);
    d   = $random(seed);
    #25000 clk = 1'b1;
    #1     sample($sformatf("%s, CLK high", when));
    #24999 clk = 1'b0;
    #1     sample($sformatf("%s, CLK low", when));
  endtask

  initial begin
    //---- PD high from power-up, code unknown
    // DL, PDO and CMPCLK depend on PD alone while it is high, so they are known at once. The
    // state is sampled only from the reset on.
    #100;
    if ((^{pdo, dl, cmpclk}) === 1'bx) begin
      unknown++;
      $display("unknown DL, PDO or CMPCLK with PD high at %0t: pdo %b dl %b cmpclk %b", $time,
               pdo, dl, cmpclk);
    end

    //---- reset with no clock, then three periods in reset, PD high and then low
    // Every register starts unknown, and RST_N must clear them asynchronously.
    rst_n = 1'b0;
    #100 sample("in reset, before any clock");
    repeat (2) period("in reset with PD high");
    pd = 1'b0;
    period("in reset");

    //---- calibration and after DONE, fixed-seed comparator
    rst_n = 1'b1;
    repeat (30) period("calibration and RUN");

    //---- PD in RUN, during a search and shorter than a CLK period
    pd = 1'b1;
    repeat (3) period("PD in RUN");
    pd = 1'b0;
    repeat (12) period("after PD in RUN");
    rst_n = 1'b0;
    #10000 rst_n = 1'b1;
    repeat (4) period("search");
    pd = 1'b1;
    repeat (2) period("PD in the search");
    pd = 1'b0;
    repeat (5) period("search after PD");
    #10000 pd = 1'b1;
    #20 pd = 1'b0;
    repeat (12) period("search after a short PD");

    //---- PD with RST_N low, released in either order
    pd = 1'b1;
    rst_n = 1'b0;
    period("PD and reset");
    rst_n = 1'b1;
    period("PD after reset");
    pd = 1'b0;
    repeat (12) period("calibration after PD");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
