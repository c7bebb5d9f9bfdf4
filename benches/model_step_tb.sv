// Phase step of the model loop from preset run-mode pins, no logic acting
`timescale 1ps/1fs

module model_step_tb;
  import komtra_model_pkg::*;

  logic ref_in = 1'b0;
  logic en = 1'b1, sel_start = 1'b1, wide = 1'b1, hold = 1'b0, cp_en = 1'b0;
  logic [3:0] band;
  logic clk_logic, clk_count, ref_ok, late, amp_ok, vc_lo, vc_hi, detector_ref, detector_fb;
  real vctrl, offset, frequency;
  real period, ref_start, start_step, close_at, stop;
  integer events;

  komtra_analog analog (.*);

  initial begin
    band = 4'(int'(required("band")));
    period = 1.0 / required("ref_frequency");
    ref_start = required("ref_start");
    start_step = required("start_step");
    close_at = required("close_at");
    stop = required("stop");
    events = $fopen("events.txt", "w");
    fork
      begin #(start_step * PS_PER_S) sel_start = 1'b0; end
      begin #(close_at * PS_PER_S) cp_en = 1'b1; end
      begin #(stop * PS_PER_S) $fclose(events); $finish; end
    join_none
  end

  // reference pin, first edge at ref_start
  initial begin
    #(ref_start * PS_PER_S);
    forever begin
      ref_in = 1'b1;
      #(period * PS_PER_S / 2.0);
      ref_in = 1'b0;
      #(period * PS_PER_S / 2.0);
    end
  end

  // edges at the detector and vctrl at each reference edge
  always @(posedge detector_ref) $fdisplay(events, "ref %.4f %.6f", $realtime, vctrl);
  always @(posedge detector_fb) $fdisplay(events, "fb %.4f", $realtime);
endmodule
