// Serial register port, sampled by the logic clock
//
// A frame is 16 bits with csn low, a command byte (bit 7 high for a read, bits
// 6:0 the address) and a data byte, and sdi is taken at each sclk rise. A write
// is issued at the sixteenth rise. A read loads its data at the eighth rise and
// moves sdo on three to four logic cycles after each later rise.

module komtra_serial (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sclk,
  input  logic       csn,
  input  logic       sdi,
  output logic       sdo,
  output logic       write,
  output logic [6:0] address,
  output logic [7:0] write_data,
  input  logic [7:0] read_data
);
  logic sclk_sync, csn_sync, sdi_sync;
  logic sclk_previous;
  logic [4:0] bits;
  logic [6:0] shift_in;
  logic [7:0] shift_out;
  logic reading, loading;

  // equal depths keep the sdi sample in its place against the sclk rise
  komtra_sync sclk_synchronizer (.clk, .rst_n, .d(sclk), .q(sclk_sync));
  komtra_sync #(.RESET_VALUE(1'b1)) csn_synchronizer (.clk, .rst_n, .d(csn), .q(csn_sync));
  komtra_sync sdi_synchronizer (.clk, .rst_n, .d(sdi), .q(sdi_sync));

  wire sclk_rise = sclk_sync && !sclk_previous;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sclk_previous <= 1'b0;
      bits <= '0;
      shift_in <= '0;
      shift_out <= '0;
      reading <= 1'b0;
      loading <= 1'b0;
      address <= '0;
      write_data <= '0;
      write <= 1'b0;
      sdo <= 1'b0;
    end else begin
      sclk_previous <= sclk_sync;
      write <= 1'b0;
      loading <= 1'b0;
      if (loading) shift_out <= read_data;

      if (csn_sync) begin
        bits <= '0;
        reading <= 1'b0;
      end else if (sclk_rise && bits != 5'd16) begin
        shift_in <= {shift_in[5:0], sdi_sync};
        bits <= bits + 1'b1;

        // The host has taken the bit at this rise, which the synchronizer
        // reports late, so the next bit goes out now. Moving sdo at the fall
        // instead would leave it late at 10 MHz.
        if (reading && bits >= 5'd8) shift_out <= {shift_out[6:0], 1'b0};

        if (bits == 5'd7) begin
          address <= {shift_in[5:0], sdi_sync};
          reading <= shift_in[6];
          loading <= shift_in[6];
        end

        if (bits == 5'd15 && !reading) begin
          write_data <= {shift_in[6:0], sdi_sync};
          write <= 1'b1;
        end
      end

      sdo <= !csn_sync && reading && bits >= 5'd8 && shift_out[7];
    end
  end
endmodule
