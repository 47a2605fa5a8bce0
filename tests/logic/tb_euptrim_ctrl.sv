//=================================================================================================
// tb_euptrim_ctrl.sv  self-checking testbench of the trim controller
//=================================================================================================
`timescale 1ns / 1ps
module tb_euptrim_ctrl;
  localparam int         HALF       = 25000;            // ns, 20 kHz CLK
  localparam logic [6:0] TRIM_RESET = 7'b010_0000;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp   = 1'b0;
  logic [6:0] trim;
  logic       cal, cmpclk, done;

  int    failures  = 0;
  int    vos8;                                          // buffer offset, units of s/8
  string case_name = "sweep";
  bit    running   = 1'b0;                              // free-running CLK

  euptrim_ctrl dut (.clk, .rst_n, .cmp, .trim, .cal, .cmpclk, .done);

  //---- analog loop
  // Vtrim = (c - 31.5) s + h s/2, which is 8c - 252 + 4h in units of s/8. The comparator reads
  // OUT > VMID when vos - Vtrim > 0, decides on CMPCLK's rising edge and holds until the next.
  function automatic int vtrim8(input logic [6:0] t);
    return 8 * int'(t[5:0]) - 252 + 4 * int'(t[6]);
  endfunction

  always @(posedge cmpclk) cmp <= (vos8 - vtrim8(trim)) > 0;

  //---- checks
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s, vos = %0d s/8: %s (trim %b, done %b, cal %b)", case_name, vos8, what,
               trim, done, cal);
    end
  endtask

  task automatic check_reset_state(input string what);
    check(trim == TRIM_RESET && cal && !done && cmpclk == ~clk, what);
  endtask

  // An offset on the trim grid (a multiple of s/2) meets a trial with zero residual, which the
  // comparator reads as "not greater", so the residual ends at s/2, the closed end.
  task automatic check_residual();
    int r = vos8 - vtrim8(trim);
    check(r >= 0 && (r < 4 || (r == 4 && vos8 % 4 == 0)),
          $sformatf("residual %0d s/8 outside [0, 4)", r));
  endtask

  // reset state held at every CLK edge while RST_N is low
  always @(clk) if (!rst_n) begin
    #1 if (!rst_n) check_reset_state("reset state lost at a CLK edge with RST_N low");
  end

  //---- free-running CLK
  always begin
    wait (running);
    #HALF clk = ~clk;
  end

  //---- sequences on the free-running CLK
  // Rising edges from the release of RST_N to DONE. The synchroniser's two edges leave the
  // reset state, and CAL falls with DONE.
  task automatic await_done(output int edges);
    edges = 0;
    while (!done && edges < 12) begin
      @(posedge clk);
      edges++;
      #1;
      if (edges <= 2) check_reset_state($sformatf("trim moved at synchroniser edge %0d", edges));
    end
    check(edges == 9, $sformatf("DONE after %0d edges, not 9", edges));
    check(!cal, "CAL still high after DONE");
  endtask

  // trim, DONE and CMPCLK hold after DONE while the comparator toggles
  task automatic check_frozen(input int periods);
    logic [6:0] frozen = trim;
    repeat (periods) begin
      @(negedge clk) cmp = ~cmp;
      #1 check(trim == frozen && done && !cmpclk, "trim, DONE or CMPCLK moved after DONE");
    end
  endtask

  // first calibration, reset 2 us into the CLK-low half
  task automatic calibrate(input int offset);
    int edges;
    vos8 = offset;
    @(negedge clk) #2000 rst_n = 1'b0;
    #1 check_reset_state("reset state");
    #4999 rst_n = 1'b1;
    await_done(edges);
    check_residual();
  endtask

  //---- case parameters
  int offsets[10] = '{-200, -121, -64, -17, -4, 0, 5, 33, 96, 200};    // s/8
  int widths[5]   = '{2, 100, 5000, 20000, 45000};                     // RST_N pulse, ns
  int starts[3]   = '{2000, 15000, 27000};                             // after CLK falls, ns
  int runs;
  int start_failures;

  initial begin
    logic [6:0] frozen;
    int         edges;

    //---- sweep over +-12 mV in s/8 steps (s = 0.48 mV, so +-200 s/8)
    for (vos8 = -200; vos8 <= 200; vos8++) begin
      clk = 1'b0; cmp = 1'b0;
      #10 rst_n = 1'b0;
      #990;
      check(trim == TRIM_RESET && cal && !done, "reset state");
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
      check_residual();
      frozen = trim;
      repeat (20) begin
        cmp = ~cmp;
        #25000 clk = 1'b1;
        #25000 clk = 1'b0;
        check(trim == frozen && done && !cmpclk, "trim, DONE or CMPCLK moved after DONE");
      end
    end
    $display("case sweep: 401 offsets, %0d failures", failures);
    running = 1'b1;

    //---- restart: RST_N low in the middle of a search
    // RST_N falls 10 us into the CLK-high or CLK-low half after the n-th rising edge since the
    // release, stays low over two rising edges while the offset changes, and the search restarts.
    case_name = "restart"; start_failures = failures; runs = 0;
    foreach (offsets[i]) for (int n = 1; n <= 8; n++) for (int low = 0; low <= 1; low++) begin
      vos8 = offsets[i];
      @(negedge clk) #2000 rst_n = 1'b0;
      #5000 rst_n = 1'b1;
      repeat (n) @(posedge clk);
      if (low) @(negedge clk);
      #10000 vos8 = offsets[(i + 3) % 10];
      rst_n = 1'b0;
      #1 check_reset_state($sformatf("reset state after %0d edges (CLK %s)", n,
                                     low ? "low" : "high"));
      #99999 rst_n = 1'b1;
      await_done(edges);
      check_residual();
      check_frozen(3);
      runs++;
    end
    $display("case restart: %0d runs, %0d failures", runs, failures - start_failures);

    //---- second reset after DONE: a new calibration
    // Every pair of offsets, the second reset in the CLK-high or the CLK-low half.
    case_name = "second_reset"; start_failures = failures; runs = 0;
    foreach (offsets[i]) foreach (offsets[j]) for (int low = 0; low <= 1; low++) begin
      calibrate(offsets[i]);
      check_frozen(3);
      vos8 = offsets[j];
      if (low) @(negedge clk); else @(posedge clk);
      #10000 rst_n = 1'b0;
      #1 check_reset_state("reset state after DONE");
      #9999 rst_n = 1'b1;
      await_done(edges);
      check_residual();
      check_frozen(3);
      runs++;
    end
    $display("case second_reset: %0d runs, %0d failures", runs, failures - start_failures);

    //---- short pulse: RST_N low for less than a CLK period
    // Widths from 2 ns to 45 us, starting 2 us or 15 us into the CLK-low half (the longer ones
    // span the rising edge) or 2 us into the CLK-high half, in the middle of a search (after
    // five edges) or after DONE.
    case_name = "short_pulse"; start_failures = failures; runs = 0;
    foreach (offsets[i]) for (int after_done = 0; after_done <= 1; after_done++) begin
      foreach (widths[w]) foreach (starts[p]) begin
        vos8 = offsets[i];
        @(negedge clk) #2000 rst_n = 1'b0;
        #5000 rst_n = 1'b1;
        if (after_done) begin
          await_done(edges);
          check_frozen(2);
        end else
          repeat (5) @(posedge clk);
        vos8 = offsets[9 - i];
        @(negedge clk) #(starts[p]) rst_n = 1'b0;
        #1 check_reset_state($sformatf("reset state in a %0d ns pulse", widths[w]));
        #(widths[w] - 1) rst_n = 1'b1;
        await_done(edges);
        check_residual();
        check_frozen(3);
        runs++;
      end
    end
    $display("case short_pulse: %0d runs, %0d failures", runs, failures - start_failures);

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
