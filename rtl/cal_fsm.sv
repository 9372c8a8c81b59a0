// Power-up trim of the level DAC by a 5-step binary search on the comparator's RISE.
// After reset release the search waits START clocks at code 16, so that cell B of the
// delay line, held while the rotator is in reset, has tracked the baseline before the
// first trial (see the note on the calibration start-up in doc/failures).
module cal_fsm (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rise,
  output logic [4:0] code,
  output logic       cal,       // input held at the baseline
  output logic       cal_done,
  output logic       cal_sat,
  output logic       block,     // flag logic held clear
  output logic       clk_en     // to the clock gate in front of this block
);

  localparam logic [4:0] START = 5'd16;   // both delay-line cells track before the first trial
  localparam logic [4:0] SETTLE = 5'd2;
  localparam logic [4:0] OBSERVE = 5'd16;
  localparam logic [5:0] MARGIN = 6'd2;
  localparam logic [4:0] HOLD = 5'd2;

  typedef enum logic [1:0] {IDLE, TRIAL, DONE, STOP} state_t;

  state_t     state;
  logic [4:0] found;   // codes below found + bit are known to be noisy
  logic [4:0] bit_sel; // one-hot bit under trial
  logic [4:0] count;
  logic       noisy;
  logic [5:0] final_code;
  logic       saturated;
  logic [4:0] trimmed;

  assign final_code = {1'b0, found} + MARGIN;
  assign saturated  = final_code[5];
  assign trimmed    = saturated ? 5'd31 : final_code[4:0];

  // TRIAL CODE
  always_comb begin
    if (state == TRIAL)
      code = found + bit_sel - 5'd1;
    else if (state == IDLE)
      code = 5'd16;
    else
      code = trimmed;
  end

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      found    <= '0;
      bit_sel  <= 5'b10000;
      count    <= '0;
      noisy    <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (count == START - 1) begin
            state <= TRIAL;
            count <= '0;
          end else begin
            count <= count + 5'd1;
          end
          noisy <= 1'b0;
        end

        TRIAL: begin
          if (count >= SETTLE && rise)
            noisy <= 1'b1;
          if (count == SETTLE + OBSERVE - 1) begin
            if (noisy || rise)
              found <= found + bit_sel;
            count <= '0;
            noisy <= 1'b0;
            if (bit_sel == 5'b00001) begin
              state <= DONE;
              count <= '0;
            end
            bit_sel <= bit_sel >> 1;
          end else begin
            count <= count + 5'd1;
          end
        end

        DONE: begin
          if (count == HOLD)
            state <= STOP;
          count <= count + 5'd1;
        end

        default: state <= STOP;
      endcase
    end
  end

  // OUTPUTS
  assign cal      = (state == IDLE) || (state == TRIAL);
  assign cal_done = (state == DONE) || (state == STOP);
  assign cal_sat  = cal_done && saturated;
  assign block    = (state != STOP);
  assign clk_en   = (state != STOP);

endmodule
