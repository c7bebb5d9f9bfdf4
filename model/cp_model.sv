// Single-ended charge pump with enable and hold
`timescale 1ps/1fs

module cp_model (
  input  logic up,
  input  logic dn,
  input  logic en,
  input  logic cp_en,
  input  logic ref_ok,
  input  logic hold,
  input  real  vctrl,
  output real  current
);
  import komtra_model_pkg::*;

  real vdd, vmid;
  real up_current, dn_current, up_slope, dn_slope, compliance, hold_resistance;
  real broken;
  logic pumping;

  initial begin
    vdd = required("vdd");
    vmid = vdd / 2.0;
    up_current = required("icp_up");
    dn_current = required("icp_dn");
    up_slope = required("icp_up_slope");
    dn_slope = required("icp_dn_slope");
    compliance = required("pump_compliance");
    hold_resistance = required("hold_resistance");
    broken = knob("pump_broken", 0.0);
  end

  assign pumping = en && cp_en && ref_ok && broken == 0.0;

  // The tails leave saturation near the rails, so each current falls linearly
  // to zero over the last COMPLIANCE volts.
  function automatic real headroom(input real room);
    if (room <= 0.0) return 0.0;
    if (room >= compliance) return 1.0;
    return room / compliance;
  endfunction

  always @* begin
    real source, sink;
    source = (pumping && up) ? up_current * (1.0 + up_slope * (vctrl - vmid)) * headroom(vdd - vctrl) : 0.0;
    sink = (pumping && dn) ? dn_current * (1.0 + dn_slope * (vctrl - vmid)) * headroom(vctrl) : 0.0;
    current = source - sink + ((en && hold) ? (vmid - vctrl) / hold_resistance : 0.0);
  end
endmodule
