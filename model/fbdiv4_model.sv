// Band counter clock, feedback divided by 4
`timescale 1ps/1fs

module fbdiv4_model (
  input  logic clk,
  output logic q
);
  import komtra_model_pkg::*;

  real delay;
  real stopped;
  logic half;

  initial begin
    delay = required("count_clock_delay");
    stopped = knob("count_stopped", 0.0);
    q = 1'b0;
    half = 1'b0;
  end

  always @(posedge clk) begin
    half = ~half;
    if (!half && stopped == 0.0)
      q <= #(delay * PS_PER_S) ~q;
  end
endmodule
