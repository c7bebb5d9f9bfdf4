// Self-checking testbench of komtra_ctrl around the real-number model
`timescale 1ps/1fs

module logic_tb;
  import komtra_model_pkg::*;

  localparam logic [1:0] OFF = 2'd0;
  localparam logic [1:0] RUN = 2'd1;
  localparam logic [1:0] BOOST = 2'd2;
  localparam logic [1:0] RESERVED = 2'd3;

  localparam logic [6:0] MODE_REGISTER = 7'h00;
  localparam logic [6:0] STATUS_REGISTER = 7'h01;
  localparam logic [6:0] BAND_REGISTER = 7'h02;

  localparam int BIAS_UP_STATE = 1;
  localparam int SEARCH_STATE = 3;
  localparam int CLOSE_STATE = 4;
  localparam int STEP_STATE = 5;
  localparam int LOCKED_STATE = 6;

  // pins
  logic ref_in = 1'b0, reference_running = 1'b1;
  logic rst_n = 1'b0, sclk = 1'b0, csn = 1'b1, sdi = 1'b0;
  logic en, sel_start, wide, hold, cp_en, lock, cal_fail, sdo;
  logic [3:0] band;
  logic clk_logic, clk_count, ref_ok, late, amp_ok, vc_lo, vc_hi, detector_ref, detector_fb;
  real vctrl, offset, frequency;

  komtra_analog analog (.*);

  // amp_ok can be pulled low between the model and the logic
  logic amp_dip = 1'b0;
  wire amp_ok_to_logic = amp_ok && !amp_dip;

  komtra_ctrl ctrl (
    .clk(clk_logic), .clk_count, .rst_n, .sclk, .csn, .sdi, .sdo,
    .ref_ok, .late, .amp_ok(amp_ok_to_logic), .vc_lo, .vc_hi,
    .en, .sel_start, .wide, .hold, .cp_en, .band, .lock, .cal_fail
  );

  // settings
  string case_name;
  real period, target, vdd, vmid, inner_half, full_half;
  real sclk_half;
  integer checks = 0, failed = 0;

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case= given");
    period = 1.0 / required("ref_frequency");
    target = required("ref_frequency") * 32.0;
    vdd = required("vdd");
    vmid = vdd / 2.0;
    inner_half = 0.35 * (vdd - 0.9) - required("vmon_offset");
    full_half = 0.5 * (vdd - 0.9) - required("vmon_offset");
    sclk_half = 50e-9;
  end

  // reference pin, stopped low when the bench removes it
  initial begin
    forever begin
      if (reference_running) begin
        ref_in = 1'b1;
        #(period * PS_PER_S / 2.0);
        ref_in = 1'b0;
        #(period * PS_PER_S / 2.0);
      end else begin
        ref_in = 1'b0;
        #(period * PS_PER_S / 2.0);
      end
    end
  end

  function automatic real now();
    return $realtime / PS_PER_S;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real frequency_error();
    return frequency / target - 1.0;
  endfunction

  // vctrl from vmid as a fraction of the full window's half width
  function automatic real window_position();
    return (vctrl - vmid) / full_half;
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) failed++;
    $display("check %s %s %s", name, ok ? "pass" : "fail", detail);
  endtask

  task automatic note(input string text);
    $display("note %s", text);
  endtask

  // Invariants watched in every case

  logic monitoring = 1'b0;
  localparam real OFF_LIMIT = 4e-6;

  integer false_locks = 0, stale_locks = 0, lock_without_reference = 0, pump_against_hold = 0;
  integer band_off_start_bias = 0, early_class_c = 0, unknown_outputs = 0;
  integer lock_rises = 0, lock_falls = 0, band_moves = 0, state_entries [0:7];
  integer driving_state = 0;
  real start_bias_since = 0.0, off_since = -1.0;

  initial foreach (state_entries[i]) state_entries[i] = 0;

  // A lock must rise only on the target frequency, and once the LO leaves
  // it, lock may stay up for at most two count windows.
  always @(posedge detector_ref) begin
    if (monitoring && lock === 1'b1 && magnitude(frequency_error()) > 0.01) begin
      if (off_since < 0.0) off_since = now();
      if (now() - off_since > OFF_LIMIT) begin
        if (stale_locks == 0)
          note($sformatf("lock high at %.3f us with the LO %.3f %% off since %.3f us",
                         now() * 1e6, frequency_error() * 100.0, off_since * 1e6));
        stale_locks++;
      end
    end else begin
      off_since = -1.0;
    end
  end

  always @(posedge lock) begin
    if (monitoring && magnitude(frequency_error()) > 2e-3) begin
      note($sformatf("lock rose at %.3f us with the LO %+.3f %% off", now() * 1e6, frequency_error() * 100.0));
      false_locks++;
    end
  end

  always @(negedge ref_ok) #1 if (monitoring && lock !== 1'b0) lock_without_reference++;
  always @(posedge lock) if (monitoring && ref_ok !== 1'b1) lock_without_reference++;
  always @(hold or cp_en) #1 if (monitoring && hold === 1'b1 && cp_en === 1'b1) pump_against_hold++;

  always @(posedge sel_start) start_bias_since = now();
  always @(band) begin
    if (monitoring && en === 1'b1 && (sel_start !== 1'b1 || now() - start_bias_since < 100e-9)) begin
      note($sformatf("band moved to %0d at %.3f us off the settled start bias", band, now() * 1e6));
      band_off_start_bias++;
    end
  end

  always @(posedge clk_logic) driving_state <= ctrl.state_code;
  always @(ctrl.state_code) begin
    if (monitoring) begin
      state_entries[ctrl.state_code]++;
      note($sformatf("state %0d at %.3f us, band %0d", ctrl.state_code, now() * 1e6, band));
    end
  end

  always @(negedge clk_logic) begin
    if (monitoring) begin
      if (^{sdo, en, sel_start, wide, hold, cp_en, band, lock, cal_fail} === 1'bx) unknown_outputs++;
      if (en === 1'b1 && sel_start === 1'b0 && driving_state != STEP_STATE && driving_state != LOCKED_STATE)
        early_class_c++;
    end
  end

  always @(posedge ctrl.window_done)
    note($sformatf("window at %.2f us: state %0d band %0d count %0d miss %b late %b vc_lo %b vc_hi %b wide %b",
                   now() * 1e6, ctrl.state_code, band, ctrl.window_count, ctrl.window_miss,
                   ctrl.sequencer.late_seen, ctrl.sequencer.lo_seen, ctrl.sequencer.hi_seen, wide));

  always @(band) if (monitoring) band_moves++;

  always @(posedge lock) if (monitoring) lock_rises++;
  always @(negedge lock) if (monitoring) lock_falls++;

  task automatic check_invariants();
    check("lock_rises_on_frequency", false_locks == 0,
          $sformatf("%0d rises of lock with the LO more than 0.2 %% off", false_locks));
    check("lock_follows_loss", stale_locks == 0,
          $sformatf("%0d reference edges with lock high and the LO more than 1 %% off for over %.0f us",
                    stale_locks, OFF_LIMIT * 1e6));
    check("lock_needs_ref_ok", lock_without_reference == 0,
          $sformatf("%0d times lock high with ref_ok low", lock_without_reference));
    check("hold_stops_pump", pump_against_hold == 0,
          $sformatf("%0d times hold and cp_en both high", pump_against_hold));
    check("band_moves_at_start_bias", band_off_start_bias == 0,
          $sformatf("%0d band moves off the settled start bias", band_off_start_bias));
    check("start_bias_before_step", early_class_c == 0,
          $sformatf("%0d cycles with the class-C bias outside STEP and LOCKED", early_class_c));
    check("outputs_known", unknown_outputs == 0,
          $sformatf("%0d cycles with an unknown output", unknown_outputs));
  endtask

  // Serial port at 10 MHz

  real last_rise, last_write;

  task automatic frame(input logic [15:0] bits, output logic [7:0] data);
    data = '0;
    csn = 1'b0;
    #(sclk_half * PS_PER_S);
    for (int i = 15; i >= 0; i--) begin
      sdi = bits[i];
      #(sclk_half * PS_PER_S);
      if (i < 8) data[i] = sdo;
      sclk = 1'b1;
      last_rise = now();
      #(sclk_half * PS_PER_S);
      sclk = 1'b0;
    end
    #(sclk_half * PS_PER_S);
    csn = 1'b1;
    sdi = 1'b0;
    #(2.0 * sclk_half * PS_PER_S);
  endtask

  // a write takes effect at the last rise of its frame
  task automatic write_mode(input logic [1:0] mode);
    logic [7:0] unused;
    frame({1'b0, MODE_REGISTER, 6'd0, mode}, unused);
    last_write = last_rise;
  endtask

  task automatic write_register(input logic [6:0] address, input logic [7:0] value);
    logic [7:0] unused;
    frame({1'b0, address, value}, unused);
  endtask

  // a frame cut short by csn after BITS bits
  task automatic partial_frame(input logic [15:0] bits, input int count);
    csn = 1'b0;
    #(sclk_half * PS_PER_S);
    for (int i = 15; i > 15 - count; i--) begin
      sdi = bits[i];
      #(sclk_half * PS_PER_S);
      sclk = 1'b1;
      #(sclk_half * PS_PER_S);
      sclk = 1'b0;
    end
    #(sclk_half * PS_PER_S);
    csn = 1'b1;
    sdi = 1'b0;
    #(2.0 * sclk_half * PS_PER_S);
  endtask

  task automatic read_register(input logic [6:0] address, output logic [7:0] data);
    frame({1'b1, address, 8'd0}, data);
  endtask

  // Waits, polled every 10 ns

  task automatic wait_for_lock(input logic level, input real limit, output bit seen);
    while (lock !== level && now() < limit) #10000;
    seen = (lock === level);
  endtask

  task automatic wait_for_cal_fail(input real limit, output bit seen);
    while (cal_fail !== 1'b1 && now() < limit) #10000;
    seen = (cal_fail === 1'b1);
  endtask

  task automatic wait_for_state(input int code, input real limit, output bit seen);
    while (ctrl.state_code != code && now() < limit) #10000;
    seen = (ctrl.state_code == code);
  endtask

  task automatic wait_for_outcome(input real limit);
    while (lock !== 1'b1 && cal_fail !== 1'b1 && now() < limit) #10000;
  endtask

  task automatic hold_for(input real duration);
    if (duration > 0.0) #(duration * PS_PER_S);
  endtask

  // Common steps

  task automatic start_and_lock(input logic [1:0] mode, input real limit, output bit locked);
    real written;
    write_mode(mode);
    written = last_write;
    wait_for_lock(1'b1, written + limit, locked);
    if (locked)
      note($sformatf("locked %.2f us after the write, band %0d, vctrl %.3f V (%.2f of the half window), LO %+.4f %%",
                     (now() - written) * 1e6, band, vctrl, window_position(), frequency_error() * 100.0));
    else
      note($sformatf("no lock %.1f us after the write, state %0d, band %0d, cal_fail %b",
                     (now() - written) * 1e6, ctrl.state_code, band, cal_fail));
  endtask

  task automatic check_lock_kept(input string name, input real duration);
    integer falls;
    falls = lock_falls;
    hold_for(duration);
    check(name, lock === 1'b1 && lock_falls == falls,
          $sformatf("%0d falls of lock over %.1f us, lock %b at the end, vctrl %.3f V (%.2f of the half window)",
                    lock_falls - falls, duration * 1e6, lock, vctrl, window_position()));
  endtask

  task automatic check_registers(input logic [1:0] mode);
    logic [7:0] data;
    read_register(MODE_REGISTER, data);
    check("mode_reads_back", data[1:0] == mode, $sformatf("MODE reads %0d, %0d written", data[1:0], mode));
    read_register(STATUS_REGISTER, data);
    check("status_lock_bit", data[0] == lock && data[1] == cal_fail,
          $sformatf("STATUS reads %b, lock %b, cal_fail %b", data, lock, cal_fail));
    read_register(BAND_REGISTER, data);
    check("band_reads_back", data[3:0] == band, $sformatf("BAND reads %0d, band %0d", data[3:0], band));
  endtask

  // Cases

  task automatic cold_start(input logic [1:0] mode);
    bit locked;
    integer falls;
    real written;
    write_mode(mode);
    written = last_write;
    note($sformatf("mode written at %.3f us", written * 1e6));
    wait_for_lock(1'b1, written + 25e-6, locked);
    check("lock_within_20us", locked && now() - written <= 20e-6,
          $sformatf("lock %.2f us after the write, band %0d", (now() - written) * 1e6, band));
    check("locked_on_frequency", locked && magnitude(frequency_error()) < 1e-3,
          $sformatf("LO %+.4f %% at lock, vctrl %.3f V", frequency_error() * 100.0, vctrl));
    hold_for(0.1e-6);
    check("bias_of_mode", locked && sel_start == (mode == BOOST), $sformatf("sel_start %b in mode %0d", sel_start, mode));
    check("wide_window_in_lock", locked && wide === 1'b1, $sformatf("wide %b", wide));
    check("no_cal_fail", cal_fail === 1'b0, $sformatf("cal_fail %b", cal_fail));
    falls = lock_falls;
    check_registers(mode);
    check("lock_held", lock === 1'b1 && lock_falls == falls,
          $sformatf("%0d falls of lock while the registers were read, lock %b", lock_falls - falls, lock));
  endtask

  task automatic never_locks(input real limit, input bit expect_cal_fail);
    bit failed_seen;
    real written;
    write_mode(RUN);
    written = last_write;
    wait_for_cal_fail(written + limit, failed_seen);
    if (failed_seen)
      check("cal_fail_raised", expect_cal_fail,
            $sformatf("cal_fail %.2f us after the write, band %0d", (now() - written) * 1e6, band));
    else
      check("cal_fail_raised", !expect_cal_fail,
            $sformatf("no cal_fail within %.1f us, state %0d", limit * 1e6, ctrl.state_code));
    check("lock_never_rises", lock_rises == 0, $sformatf("%0d rises of lock", lock_rises));
    hold_for(0.1e-6);
    check("pump_off_after_fail", !failed_seen || (cp_en === 1'b0 && hold === 1'b1),
          $sformatf("cp_en %b hold %b", cp_en, hold));
  endtask

  task automatic pump_broken();
    never_locks(60e-6, 1'b1);
  endtask

  task automatic oscillator_dead();
    never_locks(10e-6, 1'b1);
    check("fails_in_amp_check", state_entries[SEARCH_STATE] == 0,
          $sformatf("SEARCH entered %0d times", state_entries[SEARCH_STATE]));
  endtask

  task automatic count_stopped();
    never_locks(25e-6, 1'b1);
    check("fails_in_search", state_entries[CLOSE_STATE] == 0,
          $sformatf("CLOSE entered %0d times", state_entries[CLOSE_STATE]));
  endtask

  task automatic bank_out_of_range();
    never_locks(20e-6, 1'b1);
    check("fails_in_search", state_entries[CLOSE_STATE] == 0,
          $sformatf("CLOSE entered %0d times, band %0d", state_entries[CLOSE_STATE], band));
    write_mode(OFF);
    hold_for(1e-6);
    check("off_clears_cal_fail", cal_fail === 1'b0 && en === 1'b0, $sformatf("cal_fail %b en %b", cal_fail, en));
  endtask

  task automatic divider_collapse();
    real written;
    write_mode(RUN);
    written = last_write;
    wait_for_outcome(written + 40e-6);
    check("sequence_ends", lock === 1'b1 || cal_fail === 1'b1,
          $sformatf("lock %b cal_fail %b %.1f us after the write, band %0d", lock, cal_fail, (now() - written) * 1e6, band));
    if (lock === 1'b1) check_lock_kept("lock_held", 4e-6);
    else hold_for(2e-6);
  endtask

  task automatic reference_lost();
    bit locked, dropped, relocked;
    integer rises;
    real stopped, returned;
    start_and_lock(RUN, 25e-6, locked);
    check("locked_before_loss", locked, $sformatf("lock %b", lock));
    hold_for(2e-6);

    reference_running = 1'b0;
    stopped = now();
    wait_for_lock(1'b0, stopped + 2e-6, dropped);
    check("lock_falls_without_clock", dropped && now() - stopped <= 1.1e-6,
          $sformatf("lock fell %.3f us after the last reference edge", (now() - stopped) * 1e6));
    rises = lock_rises;
    hold_for(3e-6);
    check("lock_low_while_lost", lock_rises == rises && lock === 1'b0, $sformatf("lock %b", lock));
    note($sformatf("vctrl %.3f V and LO %+.2f %% before the reference returns", vctrl, frequency_error() * 100.0));

    reference_running = 1'b1;
    returned = now();
    wait_for_lock(1'b1, returned + 30e-6, relocked);
    check("lock_waits_for_search", !relocked || now() - returned >= 5e-6,
          $sformatf("lock again %.2f us after the reference returned", (now() - returned) * 1e6));
    check("relocks", relocked && magnitude(frequency_error()) < 1e-3,
          $sformatf("lock %b, LO %+.4f %%, SEARCH entered %0d times", lock, frequency_error() * 100.0,
                    state_entries[SEARCH_STATE]));
    check("searched_again", state_entries[SEARCH_STATE] >= 2,
          $sformatf("SEARCH entered %0d times", state_entries[SEARCH_STATE]));
    if (relocked) check_lock_kept("lock_held", 3e-6);
  endtask

  task automatic reference_lost_in_search();
    bit seen, locked;
    real returned;
    write_mode(RUN);
    wait_for_state(SEARCH_STATE, now() + 5e-6, seen);
    hold_for(3e-6);
    reference_running = 1'b0;
    hold_for(2e-6);
    check("ref_ok_fell", ref_ok === 1'b0, $sformatf("ref_ok %b 2 us after the last reference edge", ref_ok));
    reference_running = 1'b1;
    returned = now();
    wait_for_lock(1'b1, returned + 25e-6, locked);
    check("search_starts_over", !locked || now() - returned >= 8.5e-6,
          $sformatf("lock %.2f us after the reference returned", (now() - returned) * 1e6));
    check("locks_after_return", locked && magnitude(frequency_error()) < 1e-3 && lock_rises == 1,
          $sformatf("lock %b, LO %+.4f %%, %0d rises of lock", lock, frequency_error() * 100.0, lock_rises));
    if (locked) check_lock_kept("lock_held", 2e-6);
  endtask

  // amp_ok is pulled low on its way to the logic while the oscillator runs. A
  // dip shorter than the logic's filter must be ignored, the first long one
  // restarts the sequence and the second one raises cal_fail.
  task automatic amplitude_dips();
    bit locked, failed_seen;
    integer starts;
    start_and_lock(RUN, 25e-6, locked);
    check("locked_before_dips", locked, $sformatf("lock %b", lock));
    starts = state_entries[BIAS_UP_STATE];

    amp_dip = 1'b1;
    hold_for(40e-9);
    amp_dip = 1'b0;
    hold_for(1e-6);
    check("short_dip_ignored", lock === 1'b1 && state_entries[BIAS_UP_STATE] == starts,
          $sformatf("lock %b, BIAS_UP entered %0d times more", lock, state_entries[BIAS_UP_STATE] - starts));

    amp_dip = 1'b1;
    hold_for(0.5e-6);
    check("first_loss_restarts", lock === 1'b0 && state_entries[BIAS_UP_STATE] == starts + 1 && sel_start === 1'b1,
          $sformatf("lock %b sel_start %b, BIAS_UP entered %0d times more", lock, sel_start,
                    state_entries[BIAS_UP_STATE] - starts));
    amp_dip = 1'b0;
    wait_for_lock(1'b1, now() + 25e-6, locked);
    check("relocks_after_first_loss", locked && cal_fail === 1'b0, $sformatf("lock %b cal_fail %b", lock, cal_fail));

    amp_dip = 1'b1;
    wait_for_cal_fail(now() + 2e-6, failed_seen);
    amp_dip = 1'b0;
    hold_for(0.2e-6);
    check("second_loss_fails", failed_seen && lock === 1'b0 && cp_en === 1'b0,
          $sformatf("cal_fail %b lock %b cp_en %b", cal_fail, lock, cp_en));
  endtask

  // The bank of this case puts the boost lock just inside the inner window,
  // on the side toward which the class-C shift moves vctrl. The write of run
  // carries it between the inner and the full window, and the write of boost
  // is made from there.
  task automatic class_c_from_edge();
    bit locked;
    integer steps, moves;
    start_and_lock(BOOST, 25e-6, locked);
    check("locked_near_inner_edge", locked && magnitude(vctrl - vmid) > inner_half - 0.04
                                           && magnitude(vctrl - vmid) < inner_half,
          $sformatf("vctrl %.3f V, inner edge %.3f V from vmid", vctrl, inner_half));
    hold_for(2e-6);
    steps = state_entries[STEP_STATE];
    moves = band_moves;
    write_mode(RUN);
    check_lock_kept("lock_kept_on_run_write", 7e-6);
    check("class_c_applied", sel_start === 1'b0 && state_entries[STEP_STATE] > steps,
          $sformatf("sel_start %b, STEP entered %0d times", sel_start, state_entries[STEP_STATE] - steps));
    check("vctrl_between_windows", magnitude(vctrl - vmid) > inner_half && magnitude(vctrl - vmid) < full_half,
          $sformatf("vctrl %.3f V from vmid, inner edge %.3f V, full edge %.3f V", vctrl - vmid, inner_half,
                    full_half));
    write_mode(BOOST);
    check_lock_kept("lock_kept_on_boost_write", 5e-6);
    check("start_bias_applied", sel_start === 1'b1, $sformatf("sel_start %b", sel_start));
    check("band_kept", band_moves == moves, $sformatf("%0d band moves over both writes", band_moves - moves));
  endtask

  // The model's drift starts at +drift_start; the bank puts the run lock just
  // inside the inner window on the side the drift pushes toward.
  task automatic drift_from_edge();
    bit locked, dropped;
    real drift_start, drift_span;
    drift_start = required("drift_start");
    drift_span = required("drift_span");
    start_and_lock(RUN, 25e-6, locked);
    check("locked_before_drift", locked && now() < drift_start,
          $sformatf("lock at %.2f us, drift from %.2f us", now() * 1e6, drift_start * 1e6));
    check("locked_near_inner_edge", locked && magnitude(vctrl - vmid) > inner_half - 0.04
                                           && magnitude(vctrl - vmid) < inner_half,
          $sformatf("vctrl %.3f V, inner edge %.3f V from vmid", vctrl, inner_half));
    if (now() < drift_start) hold_for(drift_start - now());
    check_lock_kept("lock_kept_through_drift", drift_span);
    check("drift_reaches_042_of_width", magnitude(vctrl - vmid) >= 0.42 * (vdd - 0.9),
          $sformatf("vctrl %.3f V from vmid, %.2f of the window's width", vctrl - vmid,
                    magnitude(vctrl - vmid) / (vdd - 0.9)));
    while (magnitude(vctrl - vmid) < full_half && now() < drift_start + 4.0 * drift_span) #10000;
    wait_for_lock(1'b0, now() + 5e-6, dropped);
    check("lock_drops_past_full_window", dropped,
          $sformatf("lock %b, vctrl %.3f V", lock, vctrl));
  endtask

  // The search takes a band 3% fast, beyond the inner window, so CLOSE must
  // move it one code before the loop can lock.
  task automatic close_corrects_band();
    bit locked, seen;
    integer moves;
    logic [3:0] searched;
    write_mode(RUN);
    wait_for_state(CLOSE_STATE, now() + 15e-6, seen);
    searched = band;
    moves = band_moves;
    wait_for_lock(1'b1, now() + 20e-6, locked);
    check("locked_after_correction", locked && magnitude(frequency_error()) < 1e-3,
          $sformatf("lock %b, LO %+.4f %%", lock, frequency_error() * 100.0));
    check("one_code_toward_centre", band == searched + 4'd1 && band_moves == moves + 1,
          $sformatf("band %0d after the search, %0d at lock, %0d moves", searched, band, band_moves - moves));
    check("vctrl_inside_inner_window", magnitude(vctrl - vmid) < inner_half,
          $sformatf("vctrl %.3f V (%.2f of the half window)", vctrl, window_position()));
    if (locked) check_lock_kept("lock_held", 3e-6);
  endtask

  // The lock of CLOSE sits near the inner edge and the class-C step carries
  // it out, so STEP must restore the start bias, move the band and step again.
  task automatic step_corrects_band();
    bit locked, seen;
    integer moves;
    logic [3:0] closed;
    write_mode(RUN);
    wait_for_state(STEP_STATE, now() + 20e-6, seen);
    closed = band;
    moves = band_moves;
    wait_for_lock(1'b1, now() + 20e-6, locked);
    check("locked_after_correction", locked && sel_start === 1'b0 && magnitude(frequency_error()) < 1e-3,
          $sformatf("lock %b sel_start %b, LO %+.4f %%", lock, sel_start, frequency_error() * 100.0));
    check("one_code_in_step", band_moves == moves + 1 && band != closed,
          $sformatf("band %0d in CLOSE, %0d at lock, %0d moves", closed, band, band_moves - moves));
    check("no_lock_before_correction", lock_rises == 1, $sformatf("%0d rises of lock", lock_rises));
    check("vctrl_inside_inner_window", magnitude(vctrl - vmid) < inner_half,
          $sformatf("vctrl %.3f V (%.2f of the half window)", vctrl, window_position()));
    if (locked) check_lock_kept("lock_held", 3e-6);
  endtask

  // A class-C shift well above its budget carries a boost lock at the inner
  // edge past the full window on a write of run: lock must drop, the band must
  // move once at the start bias, and the loop must lock again in run.
  task automatic class_c_past_full_window();
    bit locked, dropped;
    integer moves;
    real written;
    start_and_lock(BOOST, 25e-6, locked);
    check("locked_near_inner_edge", locked && magnitude(vctrl - vmid) > inner_half - 0.04
                                           && magnitude(vctrl - vmid) < inner_half,
          $sformatf("vctrl %.3f V, inner edge %.3f V from vmid", vctrl, inner_half));
    hold_for(1e-6);
    moves = band_moves;
    write_mode(RUN);
    written = last_write;
    wait_for_lock(1'b0, written + 6e-6, dropped);
    check("lock_drops", dropped, $sformatf("lock %b, vctrl %.3f V", lock, vctrl));
    wait_for_lock(1'b1, now() + 15e-6, locked);
    check("locked_again_in_run", locked && sel_start === 1'b0 && magnitude(frequency_error()) < 1e-3,
          $sformatf("lock %b %.2f us after the write, sel_start %b, LO %+.4f %%", lock, (now() - written) * 1e6,
                    sel_start, frequency_error() * 100.0));
    check("one_code_moved", band_moves == moves + 1, $sformatf("%0d band moves, band %0d", band_moves - moves, band));
    check("vctrl_inside_inner_window", magnitude(vctrl - vmid) < inner_half,
          $sformatf("vctrl %.3f V (%.2f of the half window)", vctrl, window_position()));
  endtask

  task automatic mode_rewrite();
    bit locked, seen;
    integer steps;
    write_mode(BOOST);
    hold_for(0.3e-6);
    write_mode(BOOST);
    wait_for_state(SEARCH_STATE, now() + 5e-6, seen);
    write_mode(BOOST);
    wait_for_lock(1'b1, now() + 25e-6, locked);
    check("locked_in_boost", locked && sel_start === 1'b1, $sformatf("lock %b sel_start %b", lock, sel_start));
    check("sequence_not_restarted", state_entries[BIAS_UP_STATE] == 1 && state_entries[SEARCH_STATE] == 1,
          $sformatf("BIAS_UP entered %0d times, SEARCH %0d times", state_entries[BIAS_UP_STATE],
                    state_entries[SEARCH_STATE]));
    steps = state_entries[STEP_STATE];
    write_mode(BOOST);
    check_lock_kept("lock_kept_on_rewrite", 3e-6);
    check("rewrite_leaves_locked", state_entries[STEP_STATE] == steps && ctrl.state_code == LOCKED_STATE,
          $sformatf("STEP entered %0d times after the rewrite", state_entries[STEP_STATE] - steps));
    steps = state_entries[STEP_STATE];
    write_register(STATUS_REGISTER, 8'hff);
    write_register(7'h05, 8'hff);
    check_lock_kept("lock_kept_on_other_writes", 1e-6);
    check("other_writes_ignored", state_entries[STEP_STATE] == steps && sel_start === 1'b1,
          $sformatf("STEP entered %0d times, sel_start %b", state_entries[STEP_STATE] - steps, sel_start));
    write_mode(RUN);
    check_lock_kept("lock_kept_on_run_write", 5e-6);
    steps = state_entries[STEP_STATE];
    write_mode(RUN);
    check_lock_kept("lock_kept_on_run_rewrite", 3e-6);
    check("run_rewrite_leaves_locked", state_entries[STEP_STATE] == steps && sel_start === 1'b0,
          $sformatf("STEP entered %0d times after the rewrite, sel_start %b", state_entries[STEP_STATE] - steps,
                    sel_start));
    check_registers(RUN);
  endtask

  task automatic mode_switch_locked();
    bit locked;
    integer steps;
    start_and_lock(RUN, 25e-6, locked);
    check("locked_in_run", locked && sel_start === 1'b0, $sformatf("lock %b sel_start %b", lock, sel_start));
    hold_for(1e-6);
    steps = state_entries[STEP_STATE];
    write_mode(BOOST);
    hold_for(0.5e-6);
    check("boost_moves_bias", sel_start === 1'b1, $sformatf("sel_start %b 0.5 us after the write", sel_start));
    check_lock_kept("lock_kept_on_boost_write", 5e-6);
    check("boost_reenters_step", state_entries[STEP_STATE] == steps + 1 && ctrl.state_code == LOCKED_STATE,
          $sformatf("STEP entered %0d times", state_entries[STEP_STATE] - steps));
    write_mode(RUN);
    hold_for(0.5e-6);
    check("run_moves_bias", sel_start === 1'b0, $sformatf("sel_start %b 0.5 us after the write", sel_start));
    check_lock_kept("lock_kept_on_run_write", 5e-6);
    check_registers(RUN);
  endtask

  // Changes between run and boost before STEP must leave the start bias on.
  task automatic mode_during_calibration();
    bit seen, locked;
    write_mode(RUN);
    hold_for(0.3e-6);
    write_mode(BOOST);
    wait_for_state(SEARCH_STATE, now() + 5e-6, seen);
    write_mode(RUN);
    hold_for(2e-6);
    write_mode(BOOST);
    wait_for_state(CLOSE_STATE, now() + 15e-6, seen);
    check("reached_close", seen, $sformatf("state %0d", ctrl.state_code));
    write_mode(RUN);
    wait_for_lock(1'b1, now() + 20e-6, locked);
    check("locked_in_last_mode", locked && sel_start === 1'b0, $sformatf("lock %b sel_start %b", lock, sel_start));
    check("one_sequence", state_entries[BIAS_UP_STATE] == 1 && state_entries[SEARCH_STATE] == 1,
          $sformatf("BIAS_UP entered %0d times, SEARCH %0d times", state_entries[BIAS_UP_STATE],
                    state_entries[SEARCH_STATE]));
    if (locked) check_lock_kept("lock_held", 3e-6);
  endtask

  task automatic mode_off();
    bit locked, seen;
    logic [7:0] data;
    start_and_lock(RUN, 25e-6, locked);
    check("locked_in_run", locked, $sformatf("lock %b", lock));
    write_mode(OFF);
    hold_for(0.5e-6);
    check("off_disables", en === 1'b0 && cp_en === 1'b0 && hold === 1'b0 && lock === 1'b0 && cal_fail === 1'b0,
          $sformatf("en %b cp_en %b hold %b lock %b cal_fail %b", en, cp_en, hold, lock, cal_fail));
    partial_frame({1'b0, MODE_REGISTER, 8'd1}, 12);
    hold_for(0.5e-6);
    check("short_frame_ignored", en === 1'b0, $sformatf("en %b after a frame of 12 bits", en));
    write_mode(RESERVED);
    hold_for(1e-6);
    check("reserved_mode_is_off", en === 1'b0, $sformatf("en %b with mode 3", en));
    read_register(MODE_REGISTER, data);
    check("reserved_reads_back", data[1:0] == RESERVED, $sformatf("MODE reads %0d", data[1:0]));
    write_mode(BOOST);
    wait_for_state(SEARCH_STATE, now() + 5e-6, seen);
    write_mode(OFF);
    hold_for(0.5e-6);
    check("off_during_search", en === 1'b0 && hold === 1'b0, $sformatf("en %b hold %b", en, hold));
    start_and_lock(BOOST, 25e-6, locked);
    check("fresh_start_in_boost", locked && sel_start === 1'b1 && state_entries[BIAS_UP_STATE] == 3,
          $sformatf("lock %b sel_start %b, BIAS_UP entered %0d times", lock, sel_start, state_entries[BIAS_UP_STATE]));
    if (locked) check_lock_kept("lock_held", 3e-6);
  endtask

  // The oscillator stops at +vco_stop_at and does not restart.
  task automatic amplitude_lost();
    bit locked, dropped, failed_seen;
    real stop_at;
    logic [7:0] data;
    stop_at = required("vco_stop_at");
    start_and_lock(RUN, 25e-6, locked);
    check("locked_before_stop", locked && now() < stop_at, $sformatf("lock at %.2f us", now() * 1e6));
    if (now() < stop_at) hold_for(stop_at - now());
    wait_for_lock(1'b0, stop_at + 1e-6, dropped);
    check("lock_drops", dropped, $sformatf("lock %b 1 us after the oscillator stopped", lock));
    hold_for(0.2e-6);
    check("start_bias_restored", sel_start === 1'b1 && hold === 1'b1 && cp_en === 1'b0,
          $sformatf("sel_start %b hold %b cp_en %b state %0d", sel_start, hold, cp_en, ctrl.state_code));
    read_register(STATUS_REGISTER, data);
    check("loss_recorded", data[3] === 1'b1, $sformatf("STATUS reads %b", data));
    wait_for_cal_fail(stop_at + 10e-6, failed_seen);
    check("cal_fail_after_restart", failed_seen && state_entries[BIAS_UP_STATE] == 2,
          $sformatf("cal_fail %b, BIAS_UP entered %0d times", cal_fail, state_entries[BIAS_UP_STATE]));
  endtask

  // The model's peak detector is set to miss the class-C swing, so amp_ok
  // falls at every step to run: the sequence must restart once, then fail.
  task automatic amplitude_lost_in_run();
    bit failed_seen;
    real written;
    write_mode(RUN);
    written = last_write;
    wait_for_cal_fail(written + 40e-6, failed_seen);
    check("cal_fail_raised", failed_seen,
          $sformatf("cal_fail %b %.2f us after the write", cal_fail, (now() - written) * 1e6));
    check("restarted_once", state_entries[BIAS_UP_STATE] == 2 && state_entries[STEP_STATE] == 2,
          $sformatf("BIAS_UP entered %0d times, STEP %0d times", state_entries[BIAS_UP_STATE],
                    state_entries[STEP_STATE]));
    check("lock_never_rises", lock_rises == 0, $sformatf("%0d rises of lock", lock_rises));
    hold_for(0.1e-6);
    check("start_bias_after_fail", sel_start === 1'b1 && cp_en === 1'b0,
          $sformatf("sel_start %b cp_en %b", sel_start, cp_en));
  endtask

  // Sequence

  localparam real CASE_LIMIT = 150e-6;

  task automatic finish_case();
    check_invariants();
    $display("case %s checks %0d failed %0d end %.2f us", case_name, checks, failed, now() * 1e6);
    $finish;
  endtask

  initial begin
    #(CASE_LIMIT * PS_PER_S);
    check("case_ends", 1'b0, $sformatf("still running at %.0f us", CASE_LIMIT * 1e6));
    finish_case();
  end

  initial begin
    #1;
    hold_for(0.2e-6);
    rst_n = 1'b1;
    monitoring = 1'b1;
    hold_for(0.3e-6);

    if (case_name == "cold_run") cold_start(RUN);
    else if (case_name == "cold_boost") cold_start(BOOST);
    else if (case_name == "pump_broken") pump_broken();
    else if (case_name == "pump_broken_near") pump_broken();
    else if (case_name == "oscillator_dead") oscillator_dead();
    else if (case_name == "count_stopped") count_stopped();
    else if (case_name == "bank_too_fast") bank_out_of_range();
    else if (case_name == "bank_too_slow") bank_out_of_range();
    else if (case_name == "divider_collapse") divider_collapse();
    else if (case_name == "reference_lost") reference_lost();
    else if (case_name == "reference_lost_in_search") reference_lost_in_search();
    else if (case_name == "amplitude_dips") amplitude_dips();
    else if (case_name == "class_c_from_edge") class_c_from_edge();
    else if (case_name == "drift_from_edge") drift_from_edge();
    else if (case_name == "close_corrects_band") close_corrects_band();
    else if (case_name == "step_corrects_band") step_corrects_band();
    else if (case_name == "class_c_past_full_window") class_c_past_full_window();
    else if (case_name == "mode_rewrite") mode_rewrite();
    else if (case_name == "mode_switch_locked") mode_switch_locked();
    else if (case_name == "mode_during_calibration") mode_during_calibration();
    else if (case_name == "mode_off") mode_off();
    else if (case_name == "amplitude_lost") amplitude_lost();
    else if (case_name == "amplitude_lost_in_run") amplitude_lost_in_run();
    else $fatal(1, "unknown case %s", case_name);

    finish_case();
  end
endmodule
