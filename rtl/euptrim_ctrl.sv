//=================================================================================================
// euptrim_ctrl.sv  successive-approximation trim controller
//=================================================================================================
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
  localparam logic [6:0] TRIM_START = 7'b010_0000;    // c = 32, h = 0, bit 5 on trial

  logic [1:0] sync;
  logic [6:0] trial;                                   // one-hot, bit 6 is the half step

  //---- trial order b5 to b0, then h
  function automatic logic [6:0] next_trial(input logic [6:0] current);
    if (current[6])      next_trial = 7'b000_0000;
    else if (current[0]) next_trial = 7'b100_0000;
    else                 next_trial = {1'b0, current[5:1]};
  endfunction

  //---- reset release synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  //---- search
  // The bit on trial is kept while the comparator reads OUT > VMID (cmp = 1), so the residual
  // offset ends in [0, s/2). The decision on h raises DONE, and only RST_N moves TRIM after it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim  <= TRIM_START;
      trial <= TRIM_START;
      cal   <= 1'b1;
      done  <= 1'b0;
    end else if (sync[1] && !done) begin
      trim  <= (cmp ? trim : (trim & ~trial)) | next_trial(trial);
      trial <= next_trial(trial);
      if (trial[6]) begin
        done <= 1'b1;
        cal  <= 1'b0;
      end
    end
  end

  //---- comparator strobe
  // The StrongARM decides in the CLK-low half, and its SR latch holds cmp until the rising edge.
  assign cmpclk = cal & ~clk;
endmodule
