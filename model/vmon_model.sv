// vctrl window comparators
`timescale 1ps/1fs

module vmon_model (
  input  logic en,
  input  logic wide,
  input  real  vctrl,
  input  logic tick,
  output logic vc_lo,
  output logic vc_hi
);
  import komtra_model_pkg::*;

  real vdd, vmid, offset;

  initial begin
    vdd = required("vdd");
    vmid = vdd / 2.0;
    offset = required("vmon_offset");
    vc_lo = 1'b0;
    vc_hi = 1'b0;
  end

  always @(tick) begin
    real half;
    half = (wide ? 0.5 : 0.35) * (vdd - 0.9);
    vc_lo = en && vctrl < vmid - half + offset;
    vc_hi = en && vctrl > vmid + half - offset;
  end
endmodule
