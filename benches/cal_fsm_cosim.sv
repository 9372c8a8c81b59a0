// Vector ports of cal_fsm for the ngspice d_cosim bridge, which lists the highest bit first.
`timescale 1ns / 10ps
module cal_fsm_cosim (
  input  wire [2:0] din,   // clk, rst_n, rise
  output wire [9:0] dout   // code[4:0], cal, cal_done, cal_sat, block, clk_en
);
  cal_fsm fsm (
    .clk(din[2]), .rst_n(din[1]), .rise(din[0]),
    .code(dout[9:5]), .cal(dout[4]), .cal_done(dout[3]), .cal_sat(dout[2]),
    .block(dout[1]), .clk_en(dout[0])
  );
endmodule
