// Feedback divider by 32, edges placed between model steps
`timescale 1ps/1fs

module divider_model (
  input  real  frequency,
  input  logic tick,
  output logic fb
);
  import komtra_model_pkg::*;

  real delay, step_limit, drop_above;
  real phase, last_time, last_frequency;

  initial begin
    delay = required("divider_delay");
    step_limit = required("model_step");
    drop_above = knob("divider_drop_hz", 0.0);
    if (delay <= step_limit)
      $fatal(1, "divider delay %g s must exceed the model step %g s", delay, step_limit);
    fb = 1'b0;
    phase = 0.0;
    last_time = 0.0;
    last_frequency = 0.0;
  end

  // One output edge every 16 oscillator cycles. An edge is found one step late and
  // placed at its interpolated crossing plus the divider delay, which is why the
  // delay must be longer than the step.
  always @(tick) begin
    real now, counted, advance, boundary, crossing;
    now = $realtime / PS_PER_S;
    counted = (drop_above > 0.0 && frequency > drop_above) ? 0.5 : 1.0;
    advance = 0.5 * (last_frequency + frequency) * (now - last_time) * counted;
    boundary = (phase < 16.0) ? 16.0 : 32.0;

    if (advance > 0.0 && phase + advance >= boundary) begin
      crossing = last_time + (boundary - phase) / advance * (now - last_time);
      fb <= #((crossing + delay - now) * PS_PER_S) (boundary == 32.0);
    end

    phase = phase + advance;
    if (phase >= 32.0) phase = phase - 32.0;
    last_time = now;
    last_frequency = frequency;
  end
endmodule
