// Reset test of cal_fsm: every output must be known while and after reset is applied with unknown inputs.
`timescale 1ns / 1ps
module logic_reset;

  logic       clk;
  logic       rst_n;
  logic       rise;
  logic [4:0] code;
  logic       cal;
  logic       cal_done;
  logic       cal_sat;
  logic       block;
  logic       clk_en;

  cal_fsm dut (
    .clk(clk), .rst_n(rst_n), .rise(rise),
    .code(code), .cal(cal), .cal_done(cal_done), .cal_sat(cal_sat),
    .block(block), .clk_en(clk_en)
  );

  localparam int OUTPUTS = 6;
  logic [OUTPUTS-1:0] unknown = '0;   // one bit for each output port, set once it is seen X or Z

  task automatic check(input string when);
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(code), $isunknown(cal), $isunknown(cal_done),
           $isunknown(cal_sat), $isunknown(block), $isunknown(clk_en)};
    if (now != '0)
      $display("FAIL reset: unknown output %s: code %b, cal %b, cal_done %b, cal_sat %b, block %b, clk_en %b",
               when, code, cal, cal_done, cal_sat, block, clk_en);
    unknown |= now;
  endtask

  initial begin
    // UNKNOWN INPUTS
    clk   = 1'bx;
    rise  = 1'bx;
    rst_n = 1'bx;
    #5;

    // RESET WITH THE CLOCK AND RISE UNKNOWN
    rst_n = 1'b0;
    #5 check("with the clock unknown");

    // CLOCK RUNNING, RISE STILL UNKNOWN
    clk = 1'b0;
    repeat (4) begin
      #12.5 clk = 1'b1;
      #12.5 clk = 1'b0;
    end
    check("with the clock running");

    // RELEASE
    // RISE is driven from here on, because the search reads it after the wait at code 16.
    rise = 1'b0;
    #6 rst_n = 1'b1;
    repeat (4) begin
      #6.5 clk = 1'b1;
      #1 check("after release");
      #11.5 clk = 1'b0;
      #6;
    end

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
