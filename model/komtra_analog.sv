// Real-number model of the analog part of the Komtra PLL
`timescale 1ps/1fs

module komtra_analog (
  input  logic       ref_in,
  input  logic       en,
  input  logic       sel_start,
  input  logic       wide,
  input  logic       hold,
  input  logic       cp_en,
  input  logic [3:0] band,
  output logic       clk_logic,
  output logic       clk_count,
  output logic       ref_ok,
  output logic       late,
  output logic       amp_ok,
  output logic       vc_lo,
  output logic       vc_hi,
  output real        vctrl,
  output real        offset,
  output real        frequency,
  output logic       detector_ref,
  output logic       detector_fb
);
  import komtra_model_pkg::*;

  real step;
  logic tick;
  logic up, dn, running;
  real current;

  // Every continuous quantity moves on this step. Edges and pump charge are
  // placed exactly between steps, so the step sets only how finely vctrl feeds
  // the oscillator.
  initial begin
    step = required("model_step");
    tick = 1'b0;
    forever #(step * PS_PER_S) tick = ~tick;
  end

  refbuf_model refbuf (.ref_in, .tick, .ref_out(detector_ref), .ref_ok);
  refdiv2_model refdiv2 (.clk(detector_ref), .q(clk_logic));

  vco_model vco (.en, .sel_start, .band, .vctrl, .tick, .frequency, .running);
  peakdet_model peakdet (.en, .sel_start, .running, .tick, .amp_ok);
  divider_model divider (.frequency, .tick, .fb(detector_fb));
  fbdiv4_model fbdiv4 (.clk(detector_fb), .q(clk_count));

  pfd_model pfd (.ref_in(detector_ref), .fb(detector_fb), .up, .dn, .late, .offset);
  cp_model cp (.up, .dn, .en, .cp_en, .ref_ok, .hold, .vctrl, .current);
  lpf_model lpf (.current, .tick, .vctrl);
  vmon_model vmon (.en, .wide, .vctrl, .tick, .vc_lo, .vc_hi);
endmodule
