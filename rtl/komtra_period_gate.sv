// Gate of PERIODS cycles of the count clock, opened once for each request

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
