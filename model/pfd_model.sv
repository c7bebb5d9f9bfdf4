// Tri-state phase-frequency detector with reset delay and late flag
`timescale 1ps/1fs

module pfd_model (
  input  logic ref_in,
  input  logic fb,
  output logic up,
  output logic dn,
  output logic late,
  output real  offset
);
  import komtra_model_pkg::*;

  real reset_delay, late_delay, half_period;
  real last_ref, last_fb;
  logic ref_sample, fb_sample, up_sampled, dn_sampled;

  initial begin
    reset_delay = required("pfd_reset_delay");
    late_delay = required("pfd_late_delay");
    half_period = 0.5 / required("ref_frequency");
    up = 1'b0;
    dn = 1'b0;
    ref_sample = 1'b0;
    fb_sample = 1'b0;
    up_sampled = 1'b0;
    dn_sampled = 1'b0;
    offset = 0.0;
    last_ref = -1.0;
    last_fb = -1.0;
  end

  // core flip-flops and reset
  always @(posedge ref_in) up = 1'b1;
  always @(posedge fb) dn = 1'b1;

  always @(posedge (up && dn)) begin
    #(reset_delay * PS_PER_S);
    up = 1'b0;
    dn = 1'b0;
  end

  // late samplers, each clocked by its own input edge delayed
  always @(ref_in) ref_sample <= #(late_delay * PS_PER_S) ref_in;
  always @(fb) fb_sample <= #(late_delay * PS_PER_S) fb;
  always @(posedge ref_sample) up_sampled = up;
  always @(posedge fb_sample) dn_sampled = dn;
  assign late = up_sampled | dn_sampled;

  // feedback minus reference, nearest pair
  always @(posedge ref_in) begin
    last_ref = $realtime / PS_PER_S;
    if (last_fb >= 0.0 && last_ref - last_fb < half_period)
      offset = last_fb - last_ref;
  end

  always @(posedge fb) begin
    last_fb = $realtime / PS_PER_S;
    if (last_ref >= 0.0 && last_fb - last_ref < half_period)
      offset = last_fb - last_ref;
  end
endmodule
