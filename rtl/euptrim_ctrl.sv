//=================================================================================================
// euptrim_ctrl.sv  successive-approximation trim controller
//=================================================================================================
`timescale 1ns / 1ps
module euptrim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       pd,
    input  logic [7:0] d,
    output logic [6:0] trim,
    output logic       cal,
    output logic       cmpclk,
    output logic       done,
    output logic       pdo,
    output logic [7:0] dl
);
  localparam logic [6:0] TRIM_START = 7'b010_0000;    // c = 32, h = 0, bit 5 on trial

  logic [1:0] halt;                                    // release synchroniser
  logic       release_n;
  logic       halted;
  logic       restart;
  logic [2:0] step;
  logic [6:0] on_trial;
  logic [6:0] next_trial;

  //---- release synchroniser
  // RST_N low or PD high sets both stages at once, and two CLK edges release them. The search
  // sees PD only through this synchroniser, at a CLK edge.
  assign release_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge release_n) begin
    if (!release_n) halt <= 2'b11;
    else            halt <= {halt[0], 1'b0};
  end
  assign halted = halt[1];

  //---- bit on trial
  // Steps 0 to 5 try b5 to b0 and step 6 tries h. Once DONE is high no bit is on trial, so the
  // trim word holds while the step count runs on unused.
  always_comb begin
    on_trial = 7'b000_0000;
    if (!done)
      case (step)
        3'd0:    on_trial = 7'b010_0000;
        3'd1:    on_trial = 7'b001_0000;
        3'd2:    on_trial = 7'b000_1000;
        3'd3:    on_trial = 7'b000_0100;
        3'd4:    on_trial = 7'b000_0010;
        3'd5:    on_trial = 7'b000_0001;
        3'd6:    on_trial = 7'b100_0000;
        default: on_trial = 7'b000_0000;
      endcase
  end
  assign next_trial = {on_trial[0], 1'b0, on_trial[5:1]};

  //---- search
  // The bit on trial is kept while the comparator reads OUT > VMID (cmp = 1), so the residual
  // offset ends in [0, s/2). The decision on h raises DONE, and only RST_N moves TRIM after it.
  // While halted with DONE = 0, every edge restarts the search except the one that decides h,
  // whose decision is taken either way: if PD sets the synchroniser within that edge's setup
  // time, the trim word is then whole whether DONE rises there or the search restarts next.
  assign restart = halted & ~done & ~on_trial[6];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim <= TRIM_START;
      step <= 3'd0;
      done <= 1'b0;
    end else begin
      trim <= restart ? TRIM_START : (trim & ~(on_trial & {7{~cmp}})) | next_trial;
      step <= halted ? 3'd0 : step + 3'd1;
      done <= done | (~halted & on_trial[6]);
    end
  end

  assign cal = ~done;

  //---- comparator strobe
  // The StrongARM decides in the CLK-low half, and its SR latch holds cmp until the rising edge.
  assign cmpclk = cal & ~clk & ~pd;

  //---- power-down outputs, no state
  assign pdo = pd;
  assign dl  = d & ~{8{pd}};
endmodule
