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
  logic       pd    = 1'b0;
  logic [7:0] d     = 8'h5a;
  logic [6:0] trim;
  logic [7:0] dl;
  logic       cal, cmpclk, done, pdo;

  int    failures  = 0;
  int    vos8;                                          // buffer offset, units of s/8
  string case_name = "sweep";
  bit    running   = 1'b0;                              // free-running CLK

  euptrim_ctrl dut (.clk, .rst_n, .cmp, .pd, .d, .trim, .cal, .cmpclk, .done, .pdo, .dl);

  //---- analog loop
  // Vtrim = (c - 31.5) s + h s/2, which is 8c - 252 + 4h in units of s/8. The comparator reads
  // OUT > VMID when vos - Vtrim > 0, decides on CMPCLK's rising edge and holds until the next.
  function automatic int vtrim8(input logic [6:0] t);
    return 8 * int'(t[5:0]) - 252 + 4 * int'(t[6]);
  endfunction

  always @(posedge cmpclk) cmp <= (vos8 - vtrim8(trim)) > 0;

  //---- code input
  // D steps through a fixed-seed sequence on a period unrelated to CLK's, so DL is checked
  // against D at every edge of D, PD and CLK.
  int code_seed = 11;
  always #3701 d = $random(code_seed);

  //---- checks
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s, vos = %0d s/8: %s (trim %b, done %b, cal %b, pd %b)", case_name, vos8,
               what, trim, done, cal, pd);
    end
  endtask

  task automatic check_reset_state(input string what);
    check(trim == TRIM_RESET && cal && !done, what);
  endtask

  // PD acts on the outputs without state at once, so they are checked 1 ps after every input edge.
  always @(d or pd or clk or done) begin
    #0.001 #0;
    check(dl === (d & ~{8{pd}}) && pdo === pd,
          $sformatf("DL %b or PDO %b against D %b", dl, pdo, d));
    check(cmpclk === (cal & ~clk & ~pd), "CMPCLK is not CAL & ~CLK & ~PD");
    check(cal === ~done, "CAL and DONE both high or both low");
  end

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

  //---- edge count and release
  // The calibration counts its edges from the last release of the synchroniser, which is the
  // later of RST_N's release and PD's fall.
  int  clk_edges    = 0;
  int  release_mark = 0;
  wire released     = rst_n & ~pd;
  always @(posedge clk) clk_edges++;
  always @(posedge released) release_mark = clk_edges;

  // An edge with DONE low that follows an edge with PD high leaves the first trial loaded.
  bit pd_at_last_edge = 1'b0;
  bit halted_edge     = 1'b0;
  always @(posedge clk) begin
    halted_edge     = pd_at_last_edge && !done;
    pd_at_last_edge = pd;
    #1 if (halted_edge)
      check(!done && cal && trim == TRIM_RESET, "the search moved on with PD high");
  end

  //---- sequences on the free-running CLK
  // Rising edges from the release to DONE. The synchroniser's two edges leave the reset state,
  // and CAL falls with DONE.
  task automatic await_done(output int edges);
    #1 edges = clk_edges - release_mark;
    while (!done && edges < 12) begin
      @(posedge clk) #1;
      edges = clk_edges - release_mark;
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

  // reset pulse 2 us into the CLK-low half
  task automatic reset_pulse();
    @(negedge clk) #2000 rst_n = 1'b0;
    #1 check_reset_state("reset state");
    #4999 rst_n = 1'b1;
  endtask

  // first calibration after a reset
  task automatic calibrate(input int offset);
    int edges;
    vos8 = offset;
    reset_pulse();
    await_done(edges);
    check_residual();
  endtask

  // PD rises: the outputs without state follow at once (checked above), and the state does not
  // move before the next CLK edge.
  task automatic pd_rise();
    logic [6:0] trim_before = trim;
    logic       done_before = done;
    int         edges       = clk_edges;
    pd = 1'b1;
    #1 if (clk_edges == edges)
      check(trim == trim_before && done == done_before, "TRIM or DONE moved as PD rose");
  endtask

  // The first edge after PD rises with DONE = 0 restarts the search: DONE stays low and the first
  // trial is loaded, unless the edge decides h, whose decision stands while the first trial
  // follows at the next edge.
  task automatic check_restart(input bit deciding_half);
    logic [6:0] trim_before = trim;
    @(posedge clk) #1;
    check(!done && cal, "DONE rose at an edge with PD caught");
    if (deciding_half)
      check(trim[5:0] == trim_before[5:0],
            "the trim code moved at the edge deciding h with PD caught");
    else
      check(trim == TRIM_RESET, "the first trial not loaded at the first edge with PD caught");
  endtask

  // trim and DONE held through PD in RUN, and for 12 edges after it: no calibration follows
  task automatic check_held_through_pd(input int width, input int periods);
    logic [6:0] frozen = trim;
    pd_rise();
    fork
      #(width - 1) pd = 1'b0;
      while (pd) begin
        check(trim == frozen && done && !cal && !cmpclk && dl == 8'h00,
              "TRIM, DONE, CMPCLK or DL wrong during PD in RUN");
        #997;
      end
    join
    check_frozen(periods);
    check(trim == frozen, "trim moved after PD in RUN");
  endtask

  //---- case parameters
  int offsets[10] = '{-200, -121, -64, -17, -4, 0, 5, 33, 96, 200};    // s/8
  int widths[5]   = '{2, 100, 5000, 20000, 45000};                     // pulse, ns
  int pd_widths[4] = '{5000, 45000, 100000, 200000};                   // PD in RUN, ns
  int starts[3]   = '{2000, 15000, 27000};                             // after CLK falls, ns
  real skews[11]  = '{-0.3, -0.1, -0.05, -0.02, -0.001, 0.0, 0.001, 0.02, 0.05, 0.1, 0.3};  // ns
  int runs;
  int start_failures;
  int restarts;
  int holds;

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
      reset_pulse();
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
        reset_pulse();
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

    //---- PD in RUN: TRIM and DONE held, DL and CMPCLK low, no calibration after the wake
    // PD rises 2 us into either half of CLK and stays 5 us to 200 us, over up to four edges.
    case_name = "pd_run"; start_failures = failures; runs = 0;
    foreach (offsets[i]) for (int low = 0; low <= 1; low++) foreach (pd_widths[w]) begin
      calibrate(offsets[i]);
      check_frozen(2);
      vos8 = offsets[9 - i];
      if (low) @(negedge clk); else @(posedge clk);
      #2000 check_held_through_pd(pd_widths[w], 12);
      runs++;
    end
    $display("case pd_run: %0d runs, %0d failures", runs, failures - start_failures);

    //---- PD during the search: a restart, and DONE at the 9th edge after PD falls
    // PD rises 10 us into the CLK-high or CLK-low half after the n-th rising edge since the
    // release (the synchroniser's two edges included), stays high over two rising edges while
    // the offset changes, and the search restarts.
    case_name = "pd_search"; start_failures = failures; runs = 0;
    foreach (offsets[i]) for (int n = 1; n <= 8; n++) for (int low = 0; low <= 1; low++) begin
      vos8 = offsets[i];
      reset_pulse();
      repeat (n) @(posedge clk);
      if (low) @(negedge clk);
      #10000 vos8 = offsets[(i + 3) % 10];
      pd_rise();
      fork
        #100000 pd = 1'b0;
        check_restart(n == 8);
      join
      await_done(edges);
      check_residual();
      check_frozen(3);
      runs++;
    end
    $display("case pd_search: %0d runs, %0d failures", runs, failures - start_failures);

    //---- PD at the 9th edge: the search restarts or DONE holds, never DONE with CAL
    // PD rises from 300 ps before to 300 ps after the edge that decides h, which spans a
    // flip-flop's clock-to-Q time, and stays high over the next edge.
    case_name = "pd_ninth"; start_failures = failures; runs = 0; restarts = 0; holds = 0;
    foreach (offsets[i]) foreach (skews[k]) begin
      vos8 = offsets[i];
      reset_pulse();
      repeat (8) @(posedge clk);
      #1 frozen = trim;
      #(2 * HALF - 1 + skews[k]);
      pd_rise();
      #1 check(trim[5:0] == frozen[5:0], "the trim code moved at the edge deciding h");
      if (done) begin
        holds++;
        check_residual();
        frozen = trim;
        #(2 * HALF + 10000) pd = 1'b0;
        check_frozen(12);
        check(trim == frozen, "trim moved after PD at the 9th edge");
      end else begin
        restarts++;
        vos8 = offsets[9 - i];
        #(2 * HALF + 10000) pd = 1'b0;
        await_done(edges);
        check_residual();
        check_frozen(3);
      end
      runs++;
    end
    $display("case pd_ninth: %0d runs (%0d restarts, %0d held), %0d failures", runs, restarts,
             holds, failures - start_failures);

    //---- PD with RST_N low
    // PD spans the whole reset, rises or falls inside it, or the reset comes in the middle of a
    // PD in RUN; the calibration then ends at the 9th edge after the later of RST_N's release and
    // PD's fall.
    case_name = "pd_reset"; start_failures = failures; runs = 0;
    foreach (offsets[i]) for (int order = 0; order < 4; order++) for (int lag = 0; lag <= 2; lag++)
    begin
      calibrate(offsets[i]);
      check_frozen(2);
      vos8 = offsets[9 - i];
      @(negedge clk) #2000;
      case (order)
        0: begin                                        // PD around the reset
          pd = 1'b1; #7000 rst_n = 1'b0;
          #1 check_reset_state("reset state with PD high");
          #(9999 + 50000 * lag) rst_n = 1'b1;
          #7000 pd = 1'b0;
        end
        1: begin                                        // PD rises in reset, falls after it
          rst_n = 1'b0; #7000 pd = 1'b1;
          #1 check_reset_state("reset state as PD rose");
          #9999 rst_n = 1'b1;
          #(7000 + 50000 * lag) pd = 1'b0;
        end
        2: begin                                        // PD rises before the reset, falls in it
          pd = 1'b1; #7000 rst_n = 1'b0;
          #(7000 + 50000 * lag) pd = 1'b0;
          #1 check_reset_state("reset state as PD fell");
          #9999 rst_n = 1'b1;
        end
        3: begin                                        // PD and RST_N together
          pd = 1'b1; rst_n = 1'b0;
          #1 check_reset_state("reset state with PD and RST_N together");
          #(9999 + 50000 * lag) pd = 1'b0; rst_n = 1'b1;
        end
      endcase
      await_done(edges);
      check_residual();
      check_frozen(3);
      runs++;
    end
    $display("case pd_reset: %0d runs, %0d failures", runs, failures - start_failures);

    //---- PD pulse shorter than a CLK period
    // Widths from 2 ns to 45 us, starting 2 us or 15 us into the CLK-low half (the longer ones
    // span the rising edge) or 2 us into the CLK-high half, in the middle of a search (after
    // five edges), where it restarts the search, or after DONE, where it changes nothing.
    case_name = "pd_short"; start_failures = failures; runs = 0;
    foreach (offsets[i]) for (int after_done = 0; after_done <= 1; after_done++) begin
      foreach (widths[w]) foreach (starts[p]) begin
        vos8 = offsets[i];
        reset_pulse();
        if (after_done) begin
          await_done(edges);
          check_frozen(2);
        end else
          repeat (5) @(posedge clk);
        vos8 = offsets[9 - i];
        @(negedge clk) #(starts[p]);
        if (after_done)
          check_held_through_pd(widths[w], 12);
        else begin
          pd_rise();
          fork
            #(widths[w] - 1) pd = 1'b0;
            check_restart(1'b0);
          join
          await_done(edges);
          check_residual();
          check_frozen(3);
        end
        runs++;
      end
    end
    $display("case pd_short: %0d runs, %0d failures", runs, failures - start_failures);

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
