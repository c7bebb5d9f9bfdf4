// Cold start of komtra_ctrl around the real-number model, in run mode
`timescale 1ps/1fs

module model_tb;
  import komtra_model_pkg::*;

  localparam logic [6:0] MODE_REGISTER = 7'h00;
  localparam logic [1:0] RUN = 2'd1;
  localparam real SCLK_HALF = 50e-9;
  localparam real LOCKED_OFFSET_LIMIT = 0.5e-9;

  logic ref_in = 1'b0;
  logic rst_n = 1'b0, sclk = 1'b0, csn = 1'b1, sdi = 1'b0;
  logic en, sel_start, wide, hold, cp_en, lock, cal_fail, sdo;
  logic [3:0] band;
  logic clk_logic, clk_count, ref_ok, late, amp_ok, vc_lo, vc_hi, detector_ref, detector_fb;
  real vctrl, offset, frequency;
  real period, stop;
  integer events;
  logic written = 1'b0, locked_once = 1'b0;

  komtra_analog analog (.*);

  komtra_ctrl ctrl (
    .clk(clk_logic), .clk_count, .rst_n, .sclk, .csn, .sdi, .sdo,
    .ref_ok, .late, .amp_ok, .vc_lo, .vc_hi,
    .en, .sel_start, .wide, .hold, .cp_en, .band, .lock, .cal_fail
  );

  // assertions, each logged and counted by the caller
  task automatic failure(input string text);
    $fdisplay(events, "assert %.4f %s", $realtime, text);
  endtask

  // Icarus reads $isunknown of a concatenation as unknown, so the XOR reduction is used
  always @(posedge clk_logic)
    if (rst_n && (^{en, sel_start, wide, hold, cp_en, band, lock, cal_fail}) === 1'bx)
      failure("unknown_output");

  always @(posedge cal_fail) if (rst_n) failure("cal_fail_in_cold_start");

  always @(negedge lock) if (locked_once) failure("lock_dropped");

  always @(posedge detector_ref)
    if (lock && (offset > LOCKED_OFFSET_LIMIT || offset < -LOCKED_OFFSET_LIMIT))
      failure("lock_with_phase_error");

  always @(posedge lock) if (rst_n) begin
    locked_once = 1'b1;
    if (sel_start) failure("lock_at_start_bias_in_run_mode");
    $fdisplay(events, "lock %.4f %0d %.6f", $realtime, band, vctrl);
  end

  // reference pin
  initial begin
    period = 1.0 / required("ref_frequency");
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

  // serial frame at 10 MHz, MSB first, sdi taken at the sclk rise
  task automatic write_register(input logic [6:0] address, input logic [7:0] data);
    logic [15:0] bits;
    bits = {1'b0, address, data};
    csn = 1'b0;
    #(SCLK_HALF * PS_PER_S);
    for (int i = 15; i >= 0; i--) begin
      sdi = bits[i];
      #(SCLK_HALF * PS_PER_S);
      sclk = 1'b1;
      #(SCLK_HALF * PS_PER_S);
      sclk = 1'b0;
    end
    #(SCLK_HALF * PS_PER_S);
    csn = 1'b1;
  endtask

  // reset, mode write, run
  initial begin
    stop = required("stop");
    events = $fopen("events.txt", "w");
    #(200e-9 * PS_PER_S);
    rst_n = 1'b1;
    #(300e-9 * PS_PER_S);
    write_register(MODE_REGISTER, {6'd0, RUN});
    written = 1'b1;
    $fdisplay(events, "write %.4f", $realtime);
    if (stop * PS_PER_S <= $realtime) $fatal(1, "stop %g s comes before the mode write ends", stop);
    #((stop * PS_PER_S) - $realtime);
    if (!locked_once) failure("never_locked");
    $fdisplay(events, "end %.4f %0d %.6f %0d", $realtime, band, vctrl, lock);
    $fclose(events);
    $finish;
  end
endmodule
