// Logic clock, reference divided by 2
`timescale 1ps/1fs

module refdiv2_model (
  input  logic clk,
  output logic q
);
  import komtra_model_pkg::*;

  real delay;

  initial begin
    delay = required("logic_clock_delay");
    q = 1'b0;
  end

  always @(posedge clk) q <= #(delay * PS_PER_S) ~q;
endmodule
