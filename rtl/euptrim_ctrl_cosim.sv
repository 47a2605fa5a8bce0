//=================================================================================================
// euptrim_ctrl_cosim.sv  the controller as d_cosim sees it
//=================================================================================================
// d_cosim maps the ports in order, most significant bit first: din = {clk, rst_n, cmp},
// dout = {done, cmpclk, cal, trim[6:0]}.
`timescale 1ns / 1ps
module euptrim_ctrl_cosim (
    input  logic [2:0] din,
    output logic [9:0] dout
);
  logic [6:0] trim;
  logic cal, cmpclk, done;
  euptrim_ctrl u_ctrl (
      .clk(din[2]), .rst_n(din[1]), .cmp(din[0]),
      .trim(trim), .cal(cal), .cmpclk(cmpclk), .done(done)
  );
  assign dout = {done, cmpclk, cal, trim};
endmodule
