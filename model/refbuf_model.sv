// Reference buffer and missing-edge detector
`timescale 1ps/1fs

module refbuf_model (
  input  logic ref_in,
  input  logic tick,
  output logic ref_out,
  output logic ref_ok
);
  import komtra_model_pkg::*;

  real delay, timeout, last_edge;

  initial begin
    delay = required("ref_delay");
    timeout = required("ref_ok_timeout");
    ref_out = 1'b0;
    ref_ok = 1'b0;
    last_edge = 0.0;
  end

  always @(ref_in) ref_out <= #(delay * PS_PER_S) ref_in;

  always @(posedge ref_in) begin
    last_edge = $realtime / PS_PER_S;
    ref_ok = 1'b1;
  end

  always @(tick)
    if (ref_ok && $realtime / PS_PER_S - last_edge > timeout)
      ref_ok = 1'b0;
endmodule
