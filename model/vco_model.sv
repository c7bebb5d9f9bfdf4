// Oscillator: switched bank, varactor network and class-C step
`timescale 1ps/1fs

module vco_model (
  input  logic       en,
  input  logic       sel_start,
  input  logic [3:0] band,
  input  real        vctrl,
  input  logic       tick,
  output real        frequency,
  output logic       running
);
  import komtra_model_pkg::*;

  real vdd, vmid;
  real band_frequency [0:15];
  real tune_1, tune_2, tune_3, boost_tune_1, boost_tune_2;
  real classc_shift, classc_tau, classc_slow_tau, classc_slow_share;
  real varactor_pole_tau, varactor_zero_tau;
  real start_delay;
  real dead, stop_at, drift_rate, drift_start;

  real lagged, varactor_gate, settled_fast, settled_slow, settled, last_time, enabled_at;
  logic enabled;

  initial begin
    vdd = required("vdd");
    vmid = vdd / 2.0;
    for (int code = 0; code < 16; code++)
      band_frequency[code] = required($sformatf("f_band%0d", code));
    tune_1 = required("tune_1");
    tune_2 = required("tune_2");
    tune_3 = required("tune_3");
    boost_tune_1 = required("boost_tune_1");
    boost_tune_2 = required("boost_tune_2");
    classc_shift = required("classc_shift");
    classc_tau = required("classc_tau");
    classc_slow_tau = required("classc_slow_tau");
    classc_slow_share = required("classc_slow_share");
    varactor_pole_tau = required("varactor_pole_tau");
    varactor_zero_tau = required("varactor_zero_tau");
    start_delay = required("vco_start_delay");

    dead = knob("vco_dead", 0.0);
    stop_at = knob("vco_stop_at", 0.0);
    drift_rate = knob("drift_per_s", 0.0);
    drift_start = knob("drift_start", 0.0);

    if (varactor_zero_tau > varactor_pole_tau)
      $fatal(1, "varactor zero (%g s) above its pole (%g s) is not a lag", varactor_zero_tau, varactor_pole_tau);

    lagged = knob("vctrl_start", 0.0);
    varactor_gate = lagged;
    settled_fast = 0.0;
    settled_slow = 0.0;
    settled = 0.0;
    last_time = 0.0;
    enabled = 1'b0;
    enabled_at = 0.0;
    running = 1'b0;
    frequency = 0.0;
  end

  // first-order follower, exact for a held target
  function automatic real follow(input real state, input real target, input real tau, input real step);
    if (tau <= 0.0) return target;
    return target + (state - target) * $exp(-step / tau);
  endfunction

  always @(tick) begin
    real now, step, dv, drift, run_tuning, boost_tuning;
    now = $realtime / PS_PER_S;
    step = now - last_time;
    last_time = now;

    // varactor gates: vctrl through a pole-zero pair
    lagged = follow(lagged, vctrl, varactor_pole_tau, step);
    if (varactor_pole_tau > 0.0)
      varactor_gate = vctrl * varactor_zero_tau / varactor_pole_tau
                    + lagged * (1.0 - varactor_zero_tau / varactor_pole_tau);
    else
      varactor_gate = vctrl;

    // The swing settles to its class-C level with a fast and a slow time constant,
    // and both the shift and the tuning curve follow it from their start-bias values.
    settled_fast = follow(settled_fast, sel_start ? 0.0 : 1.0, classc_tau, step);
    settled_slow = follow(settled_slow, sel_start ? 0.0 : 1.0, classc_slow_tau, step);
    settled = (1.0 - classc_slow_share) * settled_fast + classc_slow_share * settled_slow;

    // start-up and stop
    if (en && !enabled) enabled_at = now;
    enabled = en;
    running = en && dead == 0.0 && now - enabled_at >= start_delay
           && !(stop_at > 0.0 && now >= stop_at);

    dv = varactor_gate - vmid;
    run_tuning = tune_1 * dv + tune_2 * dv * dv + tune_3 * dv * dv * dv;
    boost_tuning = boost_tune_1 * dv + boost_tune_2 * dv * dv;
    drift = (now > drift_start) ? drift_rate * (now - drift_start) : 0.0;
    if (running)
      frequency = band_frequency[band] * (1.0 + classc_shift * settled)
                * (1.0 + boost_tuning + (run_tuning - boost_tuning) * settled)
                * (1.0 + drift);
    else
      frequency = 0.0;
  end
endmodule
