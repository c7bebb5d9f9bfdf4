// Shared helpers of the real-number models
`timescale 1ps/1fs

package komtra_model_pkg;

  localparam real PS_PER_S = 1e12;

  // Fitted values have no default, so a missing one stops the run instead of
  // letting a stale design value stand in for a corner.
  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "model parameter +%s= is missing", name);
    return value;
  endfunction

  function automatic real knob(input string name, input real otherwise);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      value = otherwise;
    return value;
  endfunction

endpackage
