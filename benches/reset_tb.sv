// Reset test of komtra_ctrl: every output must be known after reset
`timescale 1ps/1fs

module reset_tb;
  localparam int RELEASED_CYCLES = 64;

  logic clk = 1'b0, clk_count = 1'b0, rst_n = 1'b1;
  logic sclk = 1'b0, csn = 1'b1, sdi = 1'b0;
  logic ref_ok = 1'b1, late = 1'b0, amp_ok = 1'b0, vc_lo = 1'b0, vc_hi = 1'b0;
  logic count_running = 1'b0, logic_running = 1'b1;
  logic sdo, en, sel_start, wide, hold, cp_en, lock, cal_fail;
  logic [3:0] band;
  integer unknowns = 0, samples = 0;

  komtra_ctrl ctrl (.*);

  always #6667 if (logic_running) clk = ~clk;
  always #13333 if (count_running) clk_count = ~clk_count;

  function automatic int unknown_bits();
    logic [11:0] outputs;
    int bits = 0;
    outputs = {sdo, en, sel_start, wide, hold, cp_en, lock, cal_fail, band};
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bits++;
    return bits;
  endfunction

  task automatic sample(input string phase);
    int bits;
    bits = unknown_bits();
    samples++;
    if (bits != 0) begin
      unknowns += bits;
      $display("unknown %s at %0t ps: sdo=%b en=%b sel_start=%b wide=%b hold=%b cp_en=%b band=%b lock=%b cal_fail=%b",
               phase, $time, sdo, en, sel_start, wide, hold, cp_en, band, lock, cal_fail);
    end
  endtask

  task automatic write_run();
    logic [15:0] bits;
    bits = 16'h0001;
    csn = 1'b0;
    #50000;
    for (int i = 15; i >= 0; i--) begin
      sdi = bits[i];
      #50000 sclk = 1'b1;
      #50000 sclk = 1'b0;
    end
    #50000 csn = 1'b1;
  endtask

  // Two passes: first from flops that hold x, with the count clock stopped as
  // it is while en is low, then again with the count clock running.
  initial begin
    for (int pass = 0; pass < 2; pass++) begin
      count_running = (pass == 1);
      #20000;
      rst_n = 1'b0;
      #1;
      sample("at assertion");
      repeat (4) begin
        @(negedge clk);
        sample("in reset");
      end
      rst_n = 1'b1;
      repeat (RELEASED_CYCLES) begin
        @(negedge clk);
        sample("after release");
      end
    end

    // reset in the middle of a start
    write_run();
    repeat (40) @(negedge clk);
    if (en !== 1'b1) $fatal(1, "the write of run did not start the sequence, so the last pass cannot run");
    rst_n = 1'b0;
    #1;
    sample("mid-sequence assertion");
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (RELEASED_CYCLES) begin
      @(negedge clk);
      sample("after mid-sequence release");
    end

    // reference lost with the logic clock stopped
    logic_running = 1'b0;
    ref_ok = 1'b0;
    #100000;
    sample("reference lost");
    ref_ok = 1'b1;
    logic_running = 1'b1;
    repeat (8) begin
      @(negedge clk);
      sample("reference back");
    end

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
