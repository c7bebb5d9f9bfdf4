// Tank peak detector and comparator
`timescale 1ps/1fs

module peakdet_model (
  input  logic en,
  input  logic running,
  input  logic tick,
  output logic amp_ok
);
  import komtra_model_pkg::*;

  real rise_delay, fall_delay, changed;
  logic swinging;

  initial begin
    rise_delay = required("amp_ok_rise");
    fall_delay = required("amp_ok_fall");
    amp_ok = 1'b0;
    swinging = 1'b0;
    changed = 0.0;
  end

  always @(tick) begin
    if ((en && running) != swinging) begin
      swinging = en && running;
      changed = $realtime / PS_PER_S;
    end
    if (swinging && $realtime / PS_PER_S - changed >= rise_delay) amp_ok = 1'b1;
    if (!swinging && $realtime / PS_PER_S - changed >= fall_delay) amp_ok = 1'b0;
  end
endmodule
