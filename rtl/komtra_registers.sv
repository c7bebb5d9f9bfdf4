// Register map behind the serial port

module komtra_registers (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       write,
  input  logic [6:0] address,
  input  logic [7:0] write_data,
  output logic [7:0] read_data,
  input  logic       lock,
  input  logic       cal_fail,
  input  logic       ref_lost,
  input  logic       amp_lost,
  input  logic [2:0] state,
  input  logic [3:0] band,
  input  logic [7:0] count,
  output logic       active,
  output logic       boost
);
  localparam logic [6:0] MODE = 7'h00;
  localparam logic [6:0] STATUS = 7'h01;
  localparam logic [6:0] BAND = 7'h02;
  localparam logic [6:0] COUNT = 7'h03;

  localparam logic [1:0] RUN = 2'd1;
  localparam logic [1:0] BOOST = 2'd2;

  logic [1:0] mode;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) mode <= '0;
    else if (write && address == MODE) mode <= write_data[1:0];
  end

  // mode 3 is reserved and acts as off
  assign active = (mode == RUN) || (mode == BOOST);
  assign boost = (mode == BOOST);

  always_comb begin
    case (address)
      MODE: read_data = {6'd0, mode};
      STATUS: read_data = {1'b0, state, amp_lost, ref_lost, cal_fail, lock};
      BAND: read_data = {4'd0, band};
      COUNT: read_data = count;
      default: read_data = 8'd0;
    endcase
  end
endmodule
