// Count window, logic-clock cycles over one gate of the count clock
//
// A start raises run to the period gate and counts the logic cycles for which
// the synchronized gate is high (128 at 4.8 GHz). A window with no complete gate
// within LIMIT cycles of its start ends as a miss, and after every window run
// stays low for GAP cycles so that the gate sees it.

module komtra_window #(
  parameter int LIMIT = 256,
  parameter int GAP = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       gate,
  output logic       run,
  output logic       idle,
  output logic       counting,
  output logic       done,
  output logic       miss,
  output logic [7:0] count
);
  typedef enum logic [1:0] {IDLE, OPENING, COUNTING, CLOSING} window_state_t;

  window_state_t state;
  logic gate_sync, gate_previous;
  logic [8:0] elapsed;
  logic [3:0] gap;

  komtra_sync gate_synchronizer (.clk, .rst_n, .d(gate), .q(gate_sync));

  assign idle = (state == IDLE);
  assign counting = (state == COUNTING) && gate_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      run <= 1'b0;
      done <= 1'b0;
      miss <= 1'b0;
      count <= '0;
      elapsed <= '0;
      gap <= '0;
      gate_previous <= 1'b0;
    end else begin
      done <= 1'b0;
      gate_previous <= gate_sync;

      case (state)
        IDLE: begin
          if (start) begin
            state <= OPENING;
            run <= 1'b1;
            miss <= 1'b0;
            count <= '0;
            elapsed <= '0;
          end
        end

        // a gate still high from an earlier, timed-out window is not a rise
        OPENING: begin
          elapsed <= elapsed + 1'b1;
          if (gate_sync && !gate_previous) begin
            state <= COUNTING;
            count <= 8'd1;
          end else if (elapsed == 9'(LIMIT - 1)) begin
            state <= CLOSING;
            run <= 1'b0;
            done <= 1'b1;
            miss <= 1'b1;
            gap <= '0;
          end
        end

        COUNTING: begin
          elapsed <= elapsed + 1'b1;
          if (!gate_sync) begin
            state <= CLOSING;
            run <= 1'b0;
            done <= 1'b1;
            gap <= '0;
          end else if (elapsed == 9'(LIMIT - 1)) begin
            state <= CLOSING;
            run <= 1'b0;
            done <= 1'b1;
            miss <= 1'b1;
            gap <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        CLOSING: begin
          gap <= gap + 1'b1;
          if (gap == 4'(GAP - 1)) state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end
endmodule
