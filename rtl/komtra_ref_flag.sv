// Lost-reference flag, set without the logic clock

module komtra_ref_flag (
  input  logic clk,
  input  logic rst_n,
  input  logic ref_ok,
  input  logic clear,
  output logic flag
);
  // A glitch on set_n can only set the flag, which costs one search and never a
  // false lock. Its release is asynchronous to clk, so the flag is synchronized
  // before use.
  wire set_n = rst_n & ref_ok;

  always_ff @(posedge clk or negedge set_n) begin
    if (!set_n) flag <= 1'b1;
    else if (clear) flag <= 1'b0;
  end
endmodule
