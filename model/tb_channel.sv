// Channel testbench of the real-number model with the bench's source and 2 pF sampling stage.
`timescale 1ns / 1ps

module tb_channel;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic clr;
  real  vin = 0.7;
  logic flag, cal_done, cal_sat;
  real  vout;

  ninlatch_model dut (
    .clk(clk), .rst_n(rst_n), .clr(clr), .vin(vin),
    .flag(flag), .cal_done(cal_done), .cal_sat(cal_sat), .vout(vout)
  );

  // OPTIONS
  real   clock_ns = 25.0;
  real   end_ns;
  string stimulus_path, wave_path;

  initial begin
    void'($value$plusargs("clock_ns=%f", clock_ns));
    if (!$value$plusargs("end_ns=%f", end_ns))
      $fatal(1, "tb_channel: no +end_ns= given");
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "tb_channel: no +stimulus=PATH given");
    if (!$value$plusargs("wave=%s", wave_path))
      $fatal(1, "tb_channel: no +wave=PATH given");
  end

  // STIMULUS
  // Two columns, time in ns and the source voltage, interpolated linearly.
  real times [$];
  real volts [$];

  initial begin
    string line;
    real t, v;
    int fd, count;
    #0;
    fd = $fopen(stimulus_path, "r");
    if (fd == 0)
      $fatal(1, "tb_channel: cannot open the stimulus %s", stimulus_path);
    while (!$feof(fd)) begin
      count = $fgets(line, fd);
      if (count > 0 && line[0] != "#" && $sscanf(line, "%f %f", t, v) == 2) begin
        if (times.size() > 0 && t <= times[times.size() - 1])
          $fatal(1, "tb_channel: stimulus time does not increase at %g ns", t);
        times.push_back(t);
        volts.push_back(v);
      end
    end
    $fclose(fd);
    if (times.size() < 2)
      $fatal(1, "tb_channel: the stimulus %s holds fewer than two points", stimulus_path);
  end

  int point = 0;

  function automatic real source_at(input real t);
    while (point < times.size() - 2 && times[point + 1] <= t)
      point++;
    if (t <= times[0]) return volts[0];
    if (t >= times[times.size() - 1]) return volts[volts.size() - 1];
    return volts[point] + (t - times[point]) / (times[point + 1] - times[point]) * (volts[point + 1] - volts[point]);
  endfunction

  initial begin
    #0.001;
    forever begin
      vin = source_at($realtime);
      #0.05;
    end
  end

  // CLOCK AND RESET
  initial begin
    #0.001;
    forever begin
      clk = 1'b1;
      #(clock_ns / 2.0);
      clk = 1'b0;
      #(clock_ns / 2.0);
    end
  end

  initial #200 rst_n = 1'b1;

  // SAMPLING STAGE
  // Closed from 20 to 200 ns after FLAG, CLR from 300 to 350 ns after it.
  logic flag_20 = 1'b0, flag_200 = 1'b0, flag_300 = 1'b0, flag_350 = 1'b0;
  logic stage_closed;
  real  hold = 0.0;

  always @(flag) begin
    flag_20 <= #20 flag;
    flag_200 <= #200 flag;
    flag_300 <= #300 flag;
    flag_350 <= #350 flag;
  end

  assign stage_closed = flag_20 && !flag_200;
  assign clr = flag_300 && !flag_350;

  always @(vout or stage_closed)
    if (stage_closed)
      hold = vout;

  // WAVEFORM
  // ngspice wrdata layout: one header line of names, then time in seconds and values.
  initial begin
    int fd;
    #0.001;
    fd = $fopen(wave_path, "w");
    if (fd == 0)
      $fatal(1, "tb_channel: cannot write %s", wave_path);
    $fwrite(fd, "time src flag hold cal_done cal_sat code vout\n");
    while ($realtime < end_ns) begin
      #1;
      $fwrite(fd, "%.6e %.6f %0d %.6f %0d %0d %0d %.6f\n", $realtime * 1e-9, vin, flag, hold,
              cal_done, cal_sat, dut.code, vout);
    end
    $fclose(fd);
    $finish;
  end

endmodule
