// Second-order filter, R in series with C1 and C2 in shunt, solved exactly
`timescale 1ps/1fs

module lpf_model (
  input  real  current,
  input  logic tick,
  output real  vctrl
);
  import komtra_model_pkg::*;

  real resistance, c1, c2, start;
  real charge, across, applied, last_time;

  initial begin
    resistance = required("lpf_r");
    c1 = required("lpf_c1");
    c2 = required("lpf_c2");
    start = knob("vctrl_start", 0.0);
    charge = (c1 + c2) * start;
    across = 0.0;
    applied = 0.0;
    last_time = 0.0;
    vctrl = start;
  end

  // Total charge on C1 and C2 moves with the current, and the voltage across R
  // relaxes to I R C1 / (C1 + C2) with the series time constant. A second call
  // in the same time step must leave vctrl untouched, since the pump reads vctrl
  // back and a rounding change would retrigger it without end.
  task automatic advance();
    real now, tau, settled;
    now = $realtime / PS_PER_S;
    if (now <= last_time) return;
    tau = resistance * c1 * c2 / (c1 + c2);
    settled = applied * resistance * c1 / (c1 + c2);
    charge = charge + applied * (now - last_time);
    across = settled + (across - settled) * $exp(-(now - last_time) / tau);
    vctrl = (charge + c1 * across) / (c1 + c2);
    last_time = now;
  endtask

  always @(current) begin
    advance();
    applied = current;
  end

  always @(tick) advance();
endmodule
