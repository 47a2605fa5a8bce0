// Self-checking bench of euptrim_ctrl around a model of the analog loop.
// The loop model: the buffer's input offset vos (in units of s/8) against the trim value
// Vtrim(c, h) = (c - 31.5) s + h s/2; the comparator says OUT > VMID when vos - Vtrim > 0.
// Swept: vos over +-12 mV (s = 0.48 mV: +-200 s/8) in s/8 steps. For each offset:
//   - DONE rises exactly at the 9th rising CLK edge after RST_N's release, with CAL falling;
//   - the residual vos - Vtrim lies in [0, s/2) (on the grid's ties, at s/2: see below);
//   - the trim word does not move over 20 more cycles with the comparator toggling.
// Prints one line per failure and, last, 'failures = N'.
`timescale 1ns / 1ps
module tb_euptrim_ctrl;
  logic clk = 1'b0, rst_n = 1'b1, cmp = 1'b0;
  logic [6:0] trim;
  logic cal, cmpclk, done;
  int failures = 0;
  int vos8;                       // offset in units of s/8
  euptrim_ctrl dut (.clk, .rst_n, .cmp, .trim, .cal, .cmpclk, .done);

  // Vtrim in units of s/8: ((c - 31.5) s + h s/2) * 8 = 8c - 252 + 4h
  function automatic int vtrim8(input logic [6:0] t);
    return 8 * int'(t[5:0]) - 252 + 4 * int'(t[6]);
  endfunction

  // the comparator decides in the CLK-low half, as the StrongARM strobed by CMPCLK does, and its
  // latch holds through the next rising edge
  always @(posedge cmpclk) cmp <= (vos8 - vtrim8(trim)) > 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL vos = %0d s/8: %s (trim %b, done %b, cal %b)", vos8, what, trim, done, cal);
    end
  endtask

  initial begin
    logic [6:0] frozen;
    int edges;
    for (vos8 = -200; vos8 <= 200; vos8++) begin
      clk = 1'b0; cmp = 1'b0;
      #10 rst_n = 1'b0;     // the reset is an edge: RST_N falls
      #990;
      check(trim == 7'b010_0000 && cal && !done, "reset state");
      check(cmpclk == 1'b1, "CMPCLK = CAL & ~CLK in reset");
      rst_n = 1'b1;
      #1000;
      edges = 0;
      while (!done && edges < 12) begin
        #25000 clk = 1'b1; edges++;
        #1;
        check(cmpclk == 1'b0, "CMPCLK high while CLK is high");
        #24999 clk = 1'b0;
        #1;
      end
      check(edges == 9, $sformatf("DONE after %0d edges, not 9", edges));
      check(!cal, "CAL still high after DONE");
      // an offset exactly on the trim grid (a multiple of s/2) meets a trial with zero residual,
      // where the comparator says "not greater" and the residual ends at s/2, the closed end
      check(vos8 - vtrim8(trim) >= 0 &&
            (vos8 - vtrim8(trim) < 4 || (vos8 - vtrim8(trim) == 4 && vos8 % 4 == 0)),
            $sformatf("residual %0d s/8 outside [0, 4)", vos8 - vtrim8(trim)));
      frozen = trim;
      repeat (20) begin
        cmp = ~cmp;
        #25000 clk = 1'b1;
        #25000 clk = 1'b0;
        check(trim == frozen && done && !cmpclk, "trim, DONE or CMPCLK moved after DONE");
      end
    end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
