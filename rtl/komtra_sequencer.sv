// Start-up sequencer, band search and lock detection
//
// A write of run or boost from off brings the bias up, waits for amp_ok and
// finds the bank code by a four-bit successive approximation at the start bias.
// CLOSE turns the pump on and STEP applies the mode's bias, and each repeats
// count windows until one passes, moving the band one code when vctrl leaves the
// inner window. LOCKED goes on checking windows on the full vctrl window.

module komtra_sequencer #(
  parameter int BIAS_CYCLES = 64,
  parameter int AMP_TIMEOUT = 128,
  parameter int SEARCH_SETTLE = 8,
  parameter int CLOSE_SETTLE = 96,
  parameter int STEP_SETTLE = 48,
  parameter int FLAG_SETTLE = 8,
  parameter int START_SETTLE = 32,
  parameter int AMP_FILTER = 8,
  parameter int WINDOWS = 8,
  parameter int TARGET = 128,
  parameter int TOLERANCE = 1,
  parameter int BAND_COUNTS = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic       boost,
  input  logic       amp_ok,
  input  logic       late,
  input  logic       vc_lo,
  input  logic       vc_hi,
  input  logic       ref_lost,
  input  logic       window_idle,
  input  logic       window_done,
  input  logic       window_miss,
  input  logic       window_counting,
  input  logic [7:0] window_count,
  output logic       window_start,
  output logic       ref_lost_clear,
  output logic       en,
  output logic       sel_start,
  output logic       wide,
  output logic       hold,
  output logic       cp_en,
  output logic       lock,
  output logic       cal_fail,
  output logic       amp_lost,
  output logic [3:0] band,
  output logic [2:0] state_code
);
  typedef enum logic [2:0] {
    OFF, BIAS_UP, AMP_CHECK, SEARCH, CLOSE, STEP, LOCKED, FAILED
  } state_t;

  typedef enum logic [2:0] {
    WAIT_START, SETTLE, MEASURE, RESTORE, MOVED
  } phase_t;

  localparam int START_WIDTH = $clog2(START_SETTLE + 1);
  localparam int FILTER_WIDTH = $clog2(AMP_FILTER + 1);

  state_t state;
  phase_t phase;
  logic [7:0] timer;
  logic [7:0] settle_length;
  logic [1:0] bit_index;
  logic [3:0] windows;
  logic [START_WIDTH-1:0] start_age;
  logic [FILTER_WIDTH-1:0] amp_low;
  logic restore_start, held, applied_boost, move_up;
  logic late_seen, lo_seen, hi_seen;

  wire start_settled = (start_age == START_WIDTH'(START_SETTLE));
  wire amp_fault = (amp_low == FILTER_WIDTH'(AMP_FILTER));
  wire [3:0] bit_mask = 4'b0001 << bit_index;

  // window result
  wire in_range = !window_miss
      && window_count >= 8'(TARGET - TOLERANCE)
      && window_count <= 8'(TARGET + TOLERANCE);
  wire passed = in_range && !late_seen && !lo_seen && !hi_seen;
  wire can_move_up = lo_seen && !hi_seen && band != 4'd15;
  wire can_move_down = hi_seen && !lo_seen && band != 4'd0;
  wire last_window = (windows == 4'(WINDOWS - 1));

  // search trial and end-code check
  wire keep_bit = !window_miss && window_count <= 8'(TARGET);
  wire [3:0] search_code = keep_bit ? band : (band & ~bit_mask);
  wire search_missed =
      (search_code == 4'd15 && window_count < 8'(TARGET - BAND_COUNTS)) ||
      (search_code == 4'd0 && (window_miss || window_count > 8'(TARGET + 2 * BAND_COUNTS)));

  assign state_code = state;

  // outputs to the analog side
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en <= 1'b0;
      sel_start <= 1'b1;
      wide <= 1'b0;
      hold <= 1'b0;
      cp_en <= 1'b0;
    end else begin
      en <= (state != OFF);
      sel_start <= !((state == STEP || state == LOCKED) && !boost && !restore_start);
      wide <= (state == LOCKED) || (state == STEP && held);
      hold <= (state == BIAS_UP) || (state == AMP_CHECK) || (state == SEARCH) || (state == FAILED);
      cp_en <= (state == CLOSE) || (state == STEP) || (state == LOCKED);
    end
  end

  // start bias age and amp_ok loss filter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_age <= '0;
      amp_low <= '0;
    end else begin
      if (!sel_start || !en) start_age <= '0;
      else if (!start_settled) start_age <= start_age + 1'b1;

      if (amp_ok) amp_low <= '0;
      else if (!amp_fault) amp_low <= amp_low + 1'b1;
    end
  end

  // checks over the count window
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      late_seen <= 1'b0;
      lo_seen <= 1'b0;
      hi_seen <= 1'b0;
    end else if (window_start) begin
      late_seen <= 1'b0;
      lo_seen <= 1'b0;
      hi_seen <= 1'b0;
    end else if (window_counting) begin
      late_seen <= late_seen || late;
      lo_seen <= lo_seen || vc_lo;
      hi_seen <= hi_seen || vc_hi;
    end
  end

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      phase <= WAIT_START;
      timer <= '0;
      settle_length <= '0;
      bit_index <= 2'd3;
      windows <= '0;
      band <= 4'b1000;
      restore_start <= 1'b0;
      held <= 1'b0;
      applied_boost <= 1'b0;
      move_up <= 1'b0;
      lock <= 1'b0;
      cal_fail <= 1'b0;
      amp_lost <= 1'b0;
      window_start <= 1'b0;
      ref_lost_clear <= 1'b0;
    end else begin
      window_start <= 1'b0;
      ref_lost_clear <= 1'b0;
      timer <= (timer == 8'hff) ? timer : timer + 1'b1;

      // the band returns to mid-bank only once en is low
      if (!active) begin
        state <= OFF;
        phase <= WAIT_START;
        if (!en) band <= 4'b1000;
        restore_start <= 1'b0;
        held <= 1'b0;
        lock <= 1'b0;
        cal_fail <= 1'b0;
        amp_lost <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            state <= BIAS_UP;
            timer <= '0;
          end

          BIAS_UP: begin
            if (timer == 8'(BIAS_CYCLES - 1)) begin
              state <= AMP_CHECK;
              timer <= '0;
            end
          end

          AMP_CHECK: begin
            if (amp_ok) begin
              state <= SEARCH;
              phase <= WAIT_START;
            end else if (timer == 8'(AMP_TIMEOUT - 1)) begin
              state <= FAILED;
              cal_fail <= 1'b1;
            end
          end

          // The search restarts while the lost-reference flag is set, and
          // clears it, so a window cut by a stopped clock is never used.
          SEARCH: begin
            if (ref_lost) begin
              ref_lost_clear <= 1'b1;
              phase <= WAIT_START;
            end else begin
              case (phase)
                WAIT_START: begin
                  if (start_settled) begin
                    band <= 4'b1000;
                    bit_index <= 2'd3;
                    phase <= SETTLE;
                    timer <= '0;
                  end
                end

                SETTLE: begin
                  if (timer >= 8'(SEARCH_SETTLE - 1) && window_idle) begin
                    window_start <= 1'b1;
                    phase <= MEASURE;
                  end
                end

                MEASURE: begin
                  if (window_done) begin
                    if (bit_index == 2'd0) begin
                      band <= search_code;
                      if (search_missed) begin
                        state <= FAILED;
                        cal_fail <= 1'b1;
                      end else begin
                        state <= CLOSE;
                        phase <= SETTLE;
                        settle_length <= 8'(CLOSE_SETTLE - 1);
                        timer <= '0;
                        windows <= '0;
                      end
                    end else begin
                      band <= search_code | (bit_mask >> 1);
                      bit_index <= bit_index - 1'b1;
                      phase <= SETTLE;
                      timer <= '0;
                    end
                  end
                end

                default: phase <= WAIT_START;
              endcase
            end
          end

          CLOSE, STEP: begin
            if (ref_lost) begin
              state <= SEARCH;
              phase <= WAIT_START;
              restore_start <= 1'b0;
              held <= 1'b0;
              lock <= 1'b0;
            end else if (state == STEP && amp_fault) begin
              state <= state_t'(amp_lost ? FAILED : BIAS_UP);
              cal_fail <= amp_lost;
              amp_lost <= 1'b1;
              timer <= '0;
              restore_start <= 1'b0;
              held <= 1'b0;
              lock <= 1'b0;
            end else begin
              case (phase)
                SETTLE: begin
                  if (timer >= settle_length && window_idle) begin
                    window_start <= 1'b1;
                    phase <= MEASURE;
                  end
                end

                MEASURE: begin
                  if (window_done) begin
                    if (passed) begin
                      windows <= '0;
                      timer <= '0;
                      phase <= SETTLE;
                      if (state == CLOSE) begin
                        state <= STEP;
                        settle_length <= 8'(STEP_SETTLE - 1);
                      end else begin
                        state <= LOCKED;
                        settle_length <= 8'(FLAG_SETTLE - 1);
                        applied_boost <= boost;
                        held <= 1'b0;
                        lock <= 1'b1;
                      end
                    end else if (last_window) begin
                      state <= FAILED;
                      cal_fail <= 1'b1;
                      held <= 1'b0;
                      lock <= 1'b0;
                    end else begin
                      windows <= windows + 1'b1;
                      held <= 1'b0;
                      lock <= 1'b0;
                      timer <= '0;
                      if (can_move_up || can_move_down) begin
                        move_up <= can_move_up;
                        if (state == CLOSE) begin
                          band <= can_move_up ? band + 1'b1 : band - 1'b1;
                          phase <= SETTLE;
                          settle_length <= 8'(CLOSE_SETTLE - 1);
                        end else begin
                          restore_start <= 1'b1;
                          phase <= RESTORE;
                        end
                      end else begin
                        phase <= SETTLE;
                        settle_length <= 8'(FLAG_SETTLE - 1);
                      end
                    end
                  end
                end

                // a band moves only at the start bias
                RESTORE: begin
                  if (start_settled) begin
                    band <= move_up ? band + 1'b1 : band - 1'b1;
                    phase <= MOVED;
                    timer <= '0;
                  end
                end

                MOVED: begin
                  if (timer == 8'(START_SETTLE - 1)) begin
                    restore_start <= 1'b0;
                    phase <= SETTLE;
                    settle_length <= 8'(STEP_SETTLE - 1);
                    timer <= '0;
                  end
                end

                default: begin
                  phase <= SETTLE;
                  timer <= '0;
                end
              endcase
            end
          end

          LOCKED: begin
            if (ref_lost) begin
              state <= SEARCH;
              phase <= WAIT_START;
              lock <= 1'b0;
            end else if (amp_fault) begin
              state <= state_t'(amp_lost ? FAILED : BIAS_UP);
              cal_fail <= amp_lost;
              amp_lost <= 1'b1;
              timer <= '0;
              lock <= 1'b0;
            end else if (boost != applied_boost) begin
              // Lock stays up through STEP while its windows pass on the
              // full window, since a band correction would drop it anyway.
              state <= STEP;
              phase <= SETTLE;
              settle_length <= 8'(STEP_SETTLE - 1);
              timer <= '0;
              windows <= '0;
              held <= 1'b1;
            end else begin
              case (phase)
                SETTLE: begin
                  if (timer >= settle_length && window_idle) begin
                    window_start <= 1'b1;
                    phase <= MEASURE;
                  end
                end

                MEASURE: begin
                  if (window_done) begin
                    if (passed) begin
                      phase <= SETTLE;
                      settle_length <= 8'(FLAG_SETTLE - 1);
                      timer <= '0;
                    end else begin
                      state <= SEARCH;
                      phase <= WAIT_START;
                      lock <= 1'b0;
                    end
                  end
                end

                default: begin
                  phase <= SETTLE;
                  timer <= '0;
                end
              endcase
            end
          end

          // held until off is written
          FAILED: begin
          end

          default: state <= OFF;
        endcase
      end
    end
  end
endmodule
