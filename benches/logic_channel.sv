// Self-checking testbench of cal_fsm inside the real-number model of the channel.
`timescale 1ns / 1ps
module logic_channel;

  localparam real PERIOD = 25.0;
  localparam real BASELINE = 0.7;
  localparam real RELEASE_NS = 210.0;      // between clock edges
  localparam real SETTLE_LIMIT_NS = 3000.0;
  localparam real FLAG_LIMIT_NS = 100.0;
  localparam real END_NS = 12000.0;        // no case runs longer

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic clr = 1'b0;
  real  vin = BASELINE;
  logic flag, cal_done, cal_sat;
  real  vout;

  ninlatch_model dut (
    .clk(clk), .rst_n(rst_n), .clr(clr), .vin(vin),
    .flag(flag), .cal_done(cal_done), .cal_sat(cal_sat), .vout(vout)
  );

  // CLOCK
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // CHECKS
  string case_name;
  int checks = 0;
  int failures = 0;

  task automatic check(input logic pass, input string what);
    checks++;
    if (pass !== 1'b1) begin
      failures++;
      $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, what);
    end
  endtask

  // EXPECTED TRIM
  // The model decides RISE when offset_na + pedestal_na - code * lsb_na exceeds trip_na,
  // with rotation and noise at zero. The search never tries code 31, so it takes 31 as
  // the first quiet code when no code up to 30 is quiet.
  int expected_code;
  logic expected_sat;

  task automatic expect_trim();
    real offset, lsb, pedestal, trip;
    int quiet;
    offset = dut.param("offset_na");
    lsb = dut.param("lsb_na");
    pedestal = dut.param("pedestal_na");
    trip = dut.param("trip_na");
    quiet = 31;
    for (int c = 30; c >= 0; c--)
      if (offset - (c * lsb - pedestal) - trip <= 0.0)
        quiet = c;
    expected_sat = (quiet + 2 > 31);
    expected_code = expected_sat ? 31 : quiet + 2;
  endtask

  // FLAG WATCH
  // FLAG must stay low from reset release until the pulse of a case is applied.
  logic flag_allowed = 1'b0;

  always @(posedge flag)
    check(flag_allowed, "FLAG raised without a pulse");

  // CALIBRATION
  real released_at;

  task automatic release_reset();
    rst_n = 1'b1;
    released_at = $realtime;
  endtask

  task automatic reset_again(input string step);
    rst_n = 1'b0;
    #1;
    check(dut.code == 16 && cal_done === 1'b0 && cal_sat === 1'b0,
          $sformatf("%s: code %0d, CAL_DONE %b, CAL_SAT %b", step, dut.code, cal_done, cal_sat));
    #(PERIOD * 2);
    release_reset();
  endtask

  task automatic calibrate(input string step);
    real done_at;
    logic [4:0] settled;
    logic settled_sat, steady;

    check(cal_done === 1'b0 && cal_sat === 1'b0, {step, ": CAL_DONE or CAL_SAT set at reset release"});
    fork
      wait (cal_done === 1'b1);
      #(SETTLE_LIMIT_NS);
    join_any
    disable fork;
    done_at = $realtime - released_at;
    #1;  // CAL_SAT follows CAL_DONE in the same time step
    check(cal_done === 1'b1, $sformatf("%s: CAL_DONE not set within %0.0f ns of reset release", step, SETTLE_LIMIT_NS));
    if (cal_done !== 1'b1)
      return;

    check(dut.code == expected_code,
          $sformatf("%s: trim code %0d, expected %0d", step, dut.code, expected_code));
    check(cal_sat === expected_sat,
          $sformatf("%s: CAL_SAT %b, expected %b", step, cal_sat, expected_sat));

    // The flag logic stays held for two clocks after CAL_DONE, and the code must stay.
    check(dut.block === 1'b1, {step, ": flag logic released with CAL_DONE"});
    repeat (2) @(posedge clk);
    #1;
    check(dut.block === 1'b1, {step, ": flag logic released within two clocks of CAL_DONE"});
    check(flag === 1'b0, {step, ": FLAG set within two clocks of CAL_DONE"});
    settled = dut.code;
    settled_sat = cal_sat;
    steady = 1'b1;
    repeat (40) begin
      @(posedge clk);
      #1;
      if (dut.code != settled || cal_done !== 1'b1 || cal_sat !== settled_sat)
        steady = 1'b0;
    end
    check(steady, {step, ": code, CAL_DONE or CAL_SAT moved in the 40 clocks after calibration"});
    check(dut.block === 1'b0, {step, ": flag logic still held 42 clocks after CAL_DONE"});
    $display("case %s: %s, trim code %0d, CAL_SAT %b, CAL_DONE %0.1f ns after reset release",
             case_name, step, dut.code, cal_sat, done_at);
  endtask

  // PULSE
  // CR-RC4 with 250 ns full width at half maximum, peak at 4 tau.
  localparam real TAU = 52.6;

  task automatic pulse(input real amplitude, output real peak_at);
    real start, t;
    start = $realtime;
    peak_at = start + 4.0 * TAU;
    while ($realtime < start + 16.0 * TAU) begin
      t = ($realtime - start) / TAU;
      vin = BASELINE + amplitude * $pow(t / 4.0, 4.0) * $exp(4.0 - t);
      #0.1;
    end
    vin = BASELINE;
  endtask

  task automatic capture(input string step, input real amplitude);
    real peak_at, flag_at;
    flag_at = -1.0;
    fork
      begin
        @(posedge flag);
        flag_at = $realtime;
      end
    join_none
    pulse(amplitude, peak_at);
    #200;
    disable fork;
    check(flag_at >= 0.0, {step, ": no FLAG for the pulse"});
    if (flag_at >= 0.0) begin
      check(flag_at > peak_at && flag_at <= peak_at + FLAG_LIMIT_NS,
            $sformatf("%s: FLAG %0.1f ns after the peak", step, flag_at - peak_at));
      $display("case %s: %s, FLAG %0.1f ns after the peak", case_name, step, flag_at - peak_at);
    end
    check(flag === 1'b1, {step, ": FLAG not held after the pulse"});
  endtask

  task automatic clear(input string step);
    @(negedge clk);
    clr = 1'b1;
    repeat (2) @(negedge clk);
    clr = 1'b0;
    check(flag === 1'b0, {step, ": FLAG still set after CLR"});
    #500;
    check(flag === 1'b0, {step, ": FLAG set again after CLR with no pulse"});
  endtask

  // CASES
  string scenario;

  initial begin
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "logic_channel: no +case=NAME given");
    if (!$value$plusargs("scenario=%s", scenario))
      $fatal(1, "logic_channel: no +scenario=NAME given");
    wait (dut.ready === 1'b1);
    expect_trim();

    #(RELEASE_NS);
    release_reset();

    // Icarus fails on a case statement over a string, so the scenario is chosen by if.
    if (scenario == "calibrate") begin
      calibrate("calibration");
      #2000;

    // Reset in the third step of the search, then again once the clock is gated off.
    end else if (scenario == "reset") begin
      #(PERIOD * 56);
      check(cal_done === 1'b0, "CAL_DONE set in the middle of the search");
      reset_again("reset in the search");
      calibrate("calibration after a reset in the search");

      reset_again("reset after calibration");
      calibrate("calibration after a reset once done");

    // Capture, hold until CLR, clear, and capture again.
    end else if (scenario == "clear") begin
      calibrate("calibration");
      #1000;
      clear("CLR with no flag");
      flag_allowed = 1'b1;
      capture("first pulse", 0.25);
      #1000;
      check(flag === 1'b1, "FLAG not held for 1 us before CLR");
      flag_allowed = 1'b0;
      clear("CLR after the first pulse");
      flag_allowed = 1'b1;
      capture("second pulse", 0.25);
      flag_allowed = 1'b0;
      clear("CLR after the second pulse");

    end else begin
      $fatal(1, "logic_channel: unknown scenario %s", scenario);
    end

    $display("case %s: checks = %0d failures = %0d", case_name, checks, failures);
    $finish;
  end

  initial begin
    #(END_NS);
    $display("FAIL %s: the case did not end within %0.0f ns", case_name, END_NS);
    $display("case %s: checks = %0d failures = %0d", case_name, checks + 1, failures + 1);
    $finish;
  end

endmodule
