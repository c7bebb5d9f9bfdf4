// Tank peak detector and comparator
`timescale 1ps/1fs

module peakdet_model (
  input  logic en,
  input  logic sel_start,
  input  logic running,
  input  logic tick,
  output logic amp_ok
);
  import komtra_model_pkg::*;

  real rise_delay, fall_delay, in_run, changed;
  logic swinging;

  initial begin
    rise_delay = required("amp_ok_rise");
    fall_delay = required("amp_ok_fall");
    in_run = required("amp_ok_in_run");
    amp_ok = 1'b0;
    swinging = 1'b0;
    changed = 0.0;
  end

  // The swing is smaller at the class-C bias, and the fit records whether the
  // detector still passes it there.
  always @(tick) begin
    if ((en && running && (sel_start || in_run != 0.0)) != swinging) begin
      swinging = en && running && (sel_start || in_run != 0.0);
      changed = $realtime / PS_PER_S;
    end
    if (swinging && $realtime / PS_PER_S - changed >= rise_delay) amp_ok = 1'b1;
    if (!swinging && $realtime / PS_PER_S - changed >= fall_delay) amp_ok = 1'b0;
  end
endmodule
