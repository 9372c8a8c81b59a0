// Real-number model of the Ninlatch channel around the unchanged calibration state machine.
`timescale 1ns / 1ps

module ninlatch_model (
  input  logic clk,
  input  logic rst_n,
  input  logic clr,
  input  real  vin,
  output logic flag,
  output logic cal_done,
  output logic cal_sat,
  output real  vout
);

  localparam real BASELINE = 0.7;  // VBL
  localparam real STEP = 0.05;     // ns, integration step of the analog state

  // PARAMETERS
  string param_names [$];
  real   param_values [$];

  function automatic real param(input string name);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    for (int i = 0; i < param_names.size(); i++)
      if (param_names[i] == name)
        return param_values[i];
    $fatal(1, "ninlatch_model: parameter %s is neither in the parameter file nor a plusarg", name);
    return 0.0;
  endfunction

  task automatic read_params();
    string path, line, name;
    real value;
    int fd, count;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "ninlatch_model: no +params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "ninlatch_model: cannot open the parameter file %s", path);
    while (!$feof(fd)) begin
      count = $fgets(line, fd);
      if (count > 0) begin
        for (int i = 0; i < line.len(); i++)
          if (line[i] == "#") begin
            if (i == 0) line = "";
            else line = line.substr(0, i - 1);
            break;
          end
        if ($sscanf(line, "%s %f", name, value) == 2) begin
          param_names.push_back(name);
          param_values.push_back(value);
        end
      end
    end
    $fclose(fd);
  endtask

  // front end and cells (nA, ns)
  real cell_na [0:5];          // static cell current at VI = 0.7 to 1.2 V in 0.1 V steps
  real front_low, front_slope, tau_low, tau_slope;
  real gain_difference;        // e, newest-sample path against the previous one
  // core and DAC at X (nA)
  real offset, rotation, lsb, pedestal, noise_rms;
  // comparator
  real trip, decision, release_delay, latch_delay, window;
  // switch timing after the clock edges (ns)
  real track_start, track_end, hold_start, hold_end, flag_delay;
  // hold and readout (V, mV)
  real hold_tau_low, hold_tau_high, droop_low, droop_high;
  real inject [0:2], buffer_offset [0:2];
  integer seed;
  logic ready = 1'b0;

  initial begin
    read_params();
    for (int k = 0; k <= 5; k++)
      cell_na[k] = param($sformatf("cell_na_%0d", 700 + 100 * k));
    // Both time constants fall with the current, as a power fitted at 0.7 and 1.1 V.
    front_low = param("front_tau_ns");
    front_slope = $ln(front_low / param("front_tau_high_ns")) / $ln(cell_na[4] / cell_na[0]);
    tau_low = param("cell_tau_low_ns");
    tau_slope = $ln(tau_low / param("cell_tau_high_ns")) / $ln(cell_na[4] / cell_na[0]);
    gain_difference = param("gain_difference_pct") / 100.0;
    offset = param("offset_na");
    rotation = param("rotation_na");
    lsb = param("lsb_na");
    pedestal = param("pedestal_na");
    noise_rms = param("noise_na_rms");
    trip = param("trip_na");
    decision = param("decision_ns");
    release_delay = param("release_ns");
    latch_delay = param("latch_ns");
    track_start = param("track_start_ns");
    track_end = param("track_end_ns");
    hold_start = param("hold_start_ns");
    hold_end = param("hold_end_ns");
    flag_delay = param("flag_ns");
    hold_tau_low = param("hold_tau_750_ns");
    hold_tau_high = param("hold_tau_1100_ns");
    droop_low = param("droop_700_mv_per_us");
    droop_high = param("droop_1100_mv_per_us");
    inject[0] = param("inject_750_mv");
    inject[1] = param("inject_900_mv");
    inject[2] = param("inject_1100_mv");
    buffer_offset[0] = param("buffer_offset_700_mv");
    buffer_offset[1] = param("buffer_offset_900_mv");
    buffer_offset[2] = param("buffer_offset_1100_mv");
    seed = $rtoi(param("seed"));
    ready = 1'b1;
  end

  // CURVES
  function automatic real static_current(input real v);
    real x;
    int k;
    x = (v - 0.7) / 0.1;
    k = (x < 0.0) ? 0 : (x >= 4.0) ? 4 : $rtoi(x);
    return cell_na[k] + (x - k) * (cell_na[k + 1] - cell_na[k]);
  endfunction

  function automatic real lag(input real current, input real at_baseline, input real slope);
    return at_baseline * $pow(((current > 1.0) ? current : 1.0) / cell_na[0], -slope);
  endfunction

  // three points at x0, 0.9 and 1.1 V, linear between them and beyond
  function automatic real at_level(input real v, input real x0, input real y0, input real y1, input real y2);
    if (v < 0.9)
      return y0 + (v - x0) / (0.9 - x0) * (y1 - y0);
    return y1 + (v - 0.9) / 0.2 * (y2 - y1);
  endfunction

  function automatic real hold_tau(input real v);
    real tau;
    tau = hold_tau_low + (v - 0.75) / 0.35 * (hold_tau_high - hold_tau_low);
    return (tau < 0.1) ? 0.1 : tau;
  endfunction

  function automatic real droop(input real v);  // mV/us
    return droop_low + (v - 0.7) / 0.4 * (droop_high - droop_low);
  endfunction

  // DECISION NOISE
  // xorshift64 and Box-Muller, so that a seed gives the same draws in every simulator
  logic [63:0] state = 64'h9E3779B97F4A7C15;
  logic seeded = 1'b0;

  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    return (state[63:11] + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    if (!seeded) begin
      state = state ^ (64'(seed) * 64'hBF58476D1CE4E5B9);
      seeded = 1'b1;
      void'(uniform());
    end
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // CALIBRATION ENGINE
  logic [4:0] code;
  logic       cal, block, clk_en, clk_en_latched, rise;
  logic       gated_clk;

  always @(clk or clk_en)
    if (!clk)
      clk_en_latched = clk_en;
  assign gated_clk = clk && clk_en_latched;

  cal_fsm engine (
    .clk(gated_clk), .rst_n(rst_n), .rise(rise), .code(code), .cal(cal),
    .cal_done(cal_done), .cal_sat(cal_sat), .block(block), .clk_en(clk_en)
  );

  // ROTATOR AND SWITCH WINDOWS
  logic rot = 1'b0;  // cell A holds the newest sample while rot is high
  logic cell_a, cell_b, cap_a, cap_b, follow, track_a;
  real  last_rise = -1.0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) rot <= 1'b0;
    else rot <= !rot;

  initial {cell_a, cell_b, cap_a, cap_b, follow} = '0;

  // The cell and the capacitor with the older sample track from the falling edge
  // to just after the next rising edge, whose delay is the sampling instant.
  always @(negedge clk) if (ready) begin
    track_a = !rot;
    fork
      begin
        #(track_start);
        cell_a = track_a;
        cell_b = !track_a;
      end
      begin
        #(hold_start);
        cap_a = track_a;
        cap_b = !track_a;
        follow = 1'b1;
      end
    join_none
  end

  always @(posedge clk) if (ready) begin
    last_rise = $realtime;
    fork
      begin
        #(track_end);
        cell_a = 1'b0;
        cell_b = 1'b0;
      end
      begin
        #(hold_end);
        cap_a = 1'b0;
        cap_b = 1'b0;
        follow = 1'b0;
      end
    join_none
  end

  // FRONT END, CELLS AND HOLD CAPACITORS
  real vi, front, held_a, held_b, cell_base;
  real cap_va, cap_vb, buffer_in;
  logic freeze, fzn, select_a;
  logic tracked_a = 1'b0, tracked_b = 1'b0;

  initial begin
    wait (ready);
    vi = BASELINE;
    cell_base = static_current(BASELINE);
    front = cell_base;
    held_a = cell_base;
    held_b = cell_base;
    cap_va = BASELINE;
    cap_vb = BASELINE;
    buffer_in = BASELINE;
    forever begin
      vi = cal ? BASELINE : vin;
      front = front + (static_current(vi) - front) * (1.0 - $exp(-STEP / lag(front, front_low, front_slope)));
      if (cell_a) held_a = held_a + (front - held_a) * (1.0 - $exp(-STEP / lag(held_a, tau_low, tau_slope)));
      if (cell_b) held_b = held_b + (front - held_b) * (1.0 - $exp(-STEP / lag(held_b, tau_low, tau_slope)));

      // Injection and feedthrough land on a capacitor when its switch opens.
      if (cap_a && !fzn) cap_va = cap_va + (vi - cap_va) * (1.0 - $exp(-STEP / hold_tau(vi)));
      else if (tracked_a) cap_va = cap_va + at_level(cap_va, 0.75, inject[0], inject[1], inject[2]) / 1000.0;
      if (cap_b && !fzn) cap_vb = cap_vb + (vi - cap_vb) * (1.0 - $exp(-STEP / hold_tau(vi)));
      else if (tracked_b) cap_vb = cap_vb + at_level(cap_vb, 0.75, inject[0], inject[1], inject[2]) / 1000.0;
      tracked_a = cap_a && !fzn;
      tracked_b = cap_b && !fzn;

      // The frozen capacitor drives the buffer and droops; before that the
      // buffer input follows VI in every sample phase.
      if (fzn) begin
        if (select_a) cap_va = cap_va - droop(cap_va) * STEP / 1e6;
        else cap_vb = cap_vb - droop(cap_vb) * STEP / 1e6;
        buffer_in = select_a ? cap_va : cap_vb;
      end else if (follow) begin
        buffer_in = vi;
      end
      vout = buffer_in + at_level(buffer_in, 0.7, buffer_offset[0], buffer_offset[1], buffer_offset[2]) / 1000.0;
      #(STEP);
    end
  end

  // COMPARATOR
  // I_C(n) = I_in(n) - I_in(n-1) - I_level, with the newest sample through the path
  // of gain 1 + e, the baseline offset, the rotation term and the decision noise.
  real current_c, noise_now;
  logic decided;

  function automatic logic decide(input real current);
    real overdrive;
    overdrive = current - trip;
    // An undecided comparator reads low at the latch.
    return (overdrive > 0.0) && (decision * lsb / overdrive <= window);
  endfunction

  // FLAG LOGIC
  logic h1 = 1'b0, h2 = 1'b0, h3 = 1'b0, clear_n;

  assign clear_n = !(clr || block || !rst_n);
  assign fzn = (h1 && h2 && h3 && !rise) || freeze;
  assign flag = freeze;

  initial begin
    rise = 1'b0;
    freeze = 1'b0;
    select_a = 1'b1;
  end

  // The comparator integrates from its release after the rising edge to the latch
  // after the falling one.
  always @(negedge clk) if (ready && last_rise >= 0.0) begin
    window = $realtime - last_rise + latch_delay - release_delay;
    fork
      begin
        #(latch_delay);
        noise_now = noise_rms * gaussian();
        if (rot)
          current_c = held_a - held_b + gain_difference * (held_a - cell_base) + rotation / 2.0;
        else
          current_c = held_b - held_a + gain_difference * (held_b - cell_base) - rotation / 2.0;
        current_c = current_c + offset + pedestal - code * lsb;
        decided = decide(current_c + noise_now);
        if (clear_n) begin
          h3 = h2;
          h2 = h1;
          h1 = rise;
        end
        rise = decided;
      end
    join_none
  end

  logic freeze_next;

  always @(posedge clk) if (ready) begin
    freeze_next = fzn;
    fork
      begin
        #(flag_delay);
        if (clear_n) freeze = freeze_next;
      end
    join_none
  end

  always @(clear_n)
    if (!clear_n) begin
      h1 = 1'b0;
      h2 = 1'b0;
      h3 = 1'b0;
      freeze = 1'b0;
    end

  // The select latch is transparent until the freeze and keeps the capacitor
  // that would have tracked next, which holds the sample of t(n-1).
  always @(fzn or rot)
    if (!fzn)
      select_a = !rot;

endmodule
