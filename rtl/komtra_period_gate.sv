// Gate of exactly PERIODS cycles of the count clock, opened once per request
//
// While run is high the gate opens on a count-clock edge, stays open for
// PERIODS periods and then stays shut until run has been seen low. The logic
// domain times the open gate with its own clock, so the gate is the only part
// of the band counter that runs on the divided oscillator.

module komtra_period_gate #(
  parameter int PERIODS = 64
) (
  input  logic clk_count,
  input  logic rst_n,
  input  logic run,
  output logic gate
);
  localparam int WIDTH = $clog2(PERIODS);

  logic run_sync;
  logic finished;
  logic [WIDTH-1:0] periods;

  komtra_sync run_synchronizer (.clk(clk_count), .rst_n, .d(run), .q(run_sync));

  always_ff @(posedge clk_count or negedge rst_n) begin
    if (!rst_n) begin
      gate <= 1'b0;
      finished <= 1'b0;
      periods <= '0;
    end else if (!run_sync) begin
      gate <= 1'b0;
      finished <= 1'b0;
      periods <= '0;
    end else if (!gate && !finished) begin
      gate <= 1'b1;
      periods <= '0;
    end else if (gate) begin
      periods <= periods + 1'b1;
      if (periods == WIDTH'(PERIODS - 1)) begin
        gate <= 1'b0;
        finished <= 1'b1;
      end
    end
  end
endmodule
