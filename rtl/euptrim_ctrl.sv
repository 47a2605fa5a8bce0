// euptrim_ctrl: power-up offset calibration controller of the euptrim buffer.
//
// A successive-approximation search over the buffer's trim word, one decision per rising CLK edge:
//   - RST_N low (asynchronous): CAL = 1, DONE = 0, TRIM = 7'b0_100000: the 6-bit M-2M code c = TRIM[5:0]
//     with bit 5 on trial (c = 32) and the half-step bit h = TRIM[6] clear.
//   - RST_N's release passes a two-flop synchroniser (rising edges 1 and 2).
//   - Rising edges 3..9 each decide the bit on trial, in the order b5 b4 b3 b2 b1 b0 h, by one rule:
//     keep it if the comparator says OUT > VMID (cmp = 1: the trim is still short of the offset),
//     else clear it; then put the next bit on trial. The residual Vos - Vtrim ends in [0, s/2).
//   - Edge 9 decides h, raises DONE and drops CAL. After that only RST_N changes TRIM.
//   - CMPCLK = CAL & ~CLK strobes the StrongARM in the CLK-low half; its SR latch holds cmp through
//     the next rising edge, where it is read.
`timescale 1ns / 1ps
module euptrim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [6:0] trim,
    output logic       cal,
    output logic       cmpclk,
    output logic       done
);
  logic [1:0] sync;   // reset-release synchroniser; sync[1] = 1 once two edges have passed
  logic [6:0] trial;  // one-hot: the trim bit on trial (bit 6 is the half step)

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim  <= 7'b010_0000;
      trial <= 7'b010_0000;
      cal   <= 1'b1;
      done  <= 1'b0;
    end else if (sync[1] && !done) begin
      // decide the bit on trial: keep it when OUT > VMID
      trim <= (cmp ? trim : (trim & ~trial)) | next_trial(trial);
      trial <= next_trial(trial);
      if (trial[6]) begin
        done <= 1'b1;
        cal  <= 1'b0;
      end
    end
  end

  // b5 -> b4 -> ... -> b0 -> h -> none
  function automatic logic [6:0] next_trial(input logic [6:0] t);
    if (t[6])      next_trial = 7'b000_0000;
    else if (t[0]) next_trial = 7'b100_0000;
    else           next_trial = {1'b0, t[5:1]};
  endfunction

  assign cmpclk = cal & ~clk;
endmodule
