//=================================================================================================
// euptrim_ctrl_cosim.sv  the controller as d_cosim sees it
//=================================================================================================
// d_cosim maps the ports in order, most significant bit first: din = {clk, rst_n, cmp, pd, d[7:0]},
// dout = {done, cmpclk, cal, trim[6:0], pdo, dl[7:0]}.
`timescale 1ns / 1ps
module euptrim_ctrl_cosim (
    input  logic [11:0] din,
    output logic [18:0] dout
);
  logic [6:0] trim;
  logic [7:0] dl;
  logic cal, cmpclk, done, pdo;
  euptrim_ctrl u_ctrl (
      .clk(din[11]), .rst_n(din[10]), .cmp(din[9]), .pd(din[8]), .d(din[7:0]),
      .trim(trim), .cal(cal), .cmpclk(cmpclk), .done(done), .pdo(pdo), .dl(dl)
  );
  assign dout = {done, cmpclk, cal, trim, pdo, dl};
endmodule
