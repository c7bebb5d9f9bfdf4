// Komtra control logic
//
// The sequencer, band counter, lock detection and registers run on the 75 MHz
// logic clock, and only the period gate runs on the /4 feedback clock. Flags from
// the analog side are synchronized here. A fall of ref_ok clears lock at once and
// holds it low until the sequencer has searched again, because the logic clock
// stops with the reference.

module komtra_ctrl (
  input  logic       clk,
  input  logic       clk_count,
  input  logic       rst_n,
  input  logic       sclk,
  input  logic       csn,
  input  logic       sdi,
  output logic       sdo,
  input  logic       ref_ok,
  input  logic       late,
  input  logic       amp_ok,
  input  logic       vc_lo,
  input  logic       vc_hi,
  output logic       en,
  output logic       sel_start,
  output logic       wide,
  output logic       hold,
  output logic       cp_en,
  output logic [3:0] band,
  output logic       lock,
  output logic       cal_fail
);
  logic logic_rst_n, count_rst_n;
  logic late_sync, amp_ok_sync, vc_lo_sync, vc_hi_sync;
  logic ref_lost, ref_lost_sync, ref_lost_clear;
  logic write;
  logic [6:0] address;
  logic [7:0] write_data, read_data;
  logic active, boost;
  logic gate, run;
  logic window_start, window_idle, window_counting, window_done, window_miss;
  logic [7:0] window_count, last_count;
  logic lock_held, amp_lost;
  logic [2:0] state_code;

  // resets
  komtra_reset_sync logic_reset (.clk, .rst_n, .sync_rst_n(logic_rst_n));
  komtra_reset_sync count_reset (.clk(clk_count), .rst_n, .sync_rst_n(count_rst_n));

  // analog flags
  komtra_sync late_synchronizer (.clk, .rst_n(logic_rst_n), .d(late), .q(late_sync));
  komtra_sync amp_synchronizer (.clk, .rst_n(logic_rst_n), .d(amp_ok), .q(amp_ok_sync));
  komtra_sync low_synchronizer (.clk, .rst_n(logic_rst_n), .d(vc_lo), .q(vc_lo_sync));
  komtra_sync high_synchronizer (.clk, .rst_n(logic_rst_n), .d(vc_hi), .q(vc_hi_sync));

  // lost reference
  komtra_ref_flag reference_flag (.clk, .rst_n, .ref_ok, .clear(ref_lost_clear), .flag(ref_lost));
  komtra_sync #(.RESET_VALUE(1'b1)) flag_synchronizer (
    .clk, .rst_n(logic_rst_n), .d(ref_lost), .q(ref_lost_sync)
  );

  // serial port and registers
  komtra_serial serial (
    .clk, .rst_n(logic_rst_n), .sclk, .csn, .sdi, .sdo,
    .write, .address, .write_data, .read_data
  );

  // The status bit reads lock from synchronized flags only, since the lock pin
  // follows ref_ok without the clock.
  komtra_registers registers (
    .clk, .rst_n(logic_rst_n), .write, .address, .write_data, .read_data,
    .lock(lock_held && !ref_lost_sync), .cal_fail, .ref_lost(ref_lost_sync), .amp_lost, .state(state_code),
    .band, .count(last_count), .active, .boost
  );

  // band counter
  komtra_period_gate period_gate (.clk_count, .rst_n(count_rst_n), .run, .gate);

  komtra_window window (
    .clk, .rst_n(logic_rst_n), .start(window_start), .gate, .run,
    .idle(window_idle), .counting(window_counting), .done(window_done),
    .miss(window_miss), .count(window_count)
  );

  always_ff @(posedge clk or negedge logic_rst_n) begin
    if (!logic_rst_n) last_count <= '0;
    else if (window_done) last_count <= window_miss ? 8'hff : window_count;
  end

  // sequencer
  komtra_sequencer sequencer (
    .clk, .rst_n(logic_rst_n), .active, .boost,
    .amp_ok(amp_ok_sync), .late(late_sync), .vc_lo(vc_lo_sync), .vc_hi(vc_hi_sync),
    .ref_lost(ref_lost_sync),
    .window_idle, .window_done, .window_miss, .window_counting, .window_count,
    .window_start, .ref_lost_clear,
    .en, .sel_start, .wide, .hold, .cp_en, .lock(lock_held), .cal_fail, .amp_lost,
    .band, .state_code
  );

  // lock falls with ref_ok even while the logic clock is stopped
  assign lock = lock_held && ref_ok && !ref_lost;
endmodule
