// Register port of the synthesiser, written and read on the reference clock. A channel write
// outside 28.8 to 30.24 is refused: the running channel is kept and a sticky status bit is set.
// Any write to STATUS clears the sticky bits. KVCO and OFFSET read the calibration in use, and a
// write to either goes straight to the block that holds it, for a warm start.

module pll_regs #(
  parameter logic [28:0] ChannelReset  = 29'd496607642,  // 29.6, 3.70 GHz
  parameter logic [28:0] ChannelMin    = 29'd483183821,  // 28.8
  parameter logic [28:0] ChannelMax    = 29'd507343503,  // 30.24
  parameter logic [23:0] HalfStepReset = 24'd637534,     // 4.75 MHz
  parameter logic [9:0]  GainReset     = 10'd580
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  // bus
  input  logic        we_i,
  input  logic [3:0]  addr_i,
  input  logic [31:0] wdata_i,
  output logic [31:0] rdata_o,

  // fields
  output logic        enable_o,
  output logic        autorelock_o,
  output logic        warm_o,
  output logic [28:0] channel_o,
  output logic        channel_write_o,
  output logic [23:0] half_step_o,
  output logic [9:0]  gain_init_o,
  output logic        kvco_we_o,
  output logic        offset_we_o,
  output logic [23:0] cal_wdata_o,

  // status and readback
  input  logic        lock_i,
  input  logic        slip_i,
  input  logic        band_fail_i,
  input  logic        cal_fail_i,
  input  logic [5:0]  band_i,
  input  logic [4:0]  icp_i,
  input  logic [9:0]  gain_i,
  input  logic [3:0]  state_i,
  input  logic [23:0] kvco_i,
  input  logic [23:0] offset_i,
  output logic        loss_o,
  output logic        refused_o
);

  localparam logic [3:0] AddrControl  = 4'h0;
  localparam logic [3:0] AddrChannel  = 4'h1;
  localparam logic [3:0] AddrHalfStep = 4'h2;
  localparam logic [3:0] AddrGain     = 4'h3;
  localparam logic [3:0] AddrStatus   = 4'h4;
  localparam logic [3:0] AddrLoop     = 4'h5;
  localparam logic [3:0] AddrKvco     = 4'h6;
  localparam logic [3:0] AddrOffset   = 4'h7;

  logic        enable_q, autorelock_q, warm_q;
  logic [28:0] channel_q;
  logic [23:0] half_step_q;
  logic [9:0]  gain_init_q;
  logic        loss_q, refused_q;
  logic        channel_write_q;
  logic        channel_in_range;
  logic [31:0] rdata_d, rdata_q;
  logic [31:0] offset_word;

  assign channel_in_range = wdata_i[28:0] >= ChannelMin && wdata_i[28:0] <= ChannelMax
                            && wdata_i[31:29] == 3'd0;

  // writes
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q        <= 1'b0;
      autorelock_q    <= 1'b0;
      warm_q          <= 1'b0;
      channel_q       <= ChannelReset;
      channel_write_q <= 1'b0;
      half_step_q     <= HalfStepReset;
      gain_init_q     <= GainReset;
      loss_q          <= 1'b0;
      refused_q       <= 1'b0;
    end else begin
      channel_write_q <= 1'b0;
      if (slip_i) loss_q <= 1'b1;
      if (we_i) begin
        case (addr_i)
          AddrControl: begin
            enable_q     <= wdata_i[0];
            autorelock_q <= wdata_i[1];
            warm_q       <= wdata_i[2];
          end
          AddrChannel: begin
            if (channel_in_range) begin
              channel_q       <= wdata_i[28:0];
              channel_write_q <= 1'b1;
            end else begin
              refused_q <= 1'b1;
            end
          end
          AddrHalfStep: half_step_q <= wdata_i[23:0];
          AddrGain:     gain_init_q <= wdata_i[9:0];
          AddrStatus: begin
            loss_q    <= 1'b0;
            refused_q <= 1'b0;
          end
          default: ;
        endcase
      end
    end
  end

  // reads
  assign offset_word = {{8{offset_i[23]}}, offset_i};

  always_comb begin
    rdata_d = '0;
    case (addr_i)
      AddrControl:  rdata_d = {29'd0, warm_q, autorelock_q, enable_q};
      AddrChannel:  rdata_d = {3'd0, channel_q};
      AddrHalfStep: rdata_d = {8'd0, half_step_q};
      AddrGain:     rdata_d = {6'd0, gain_i, 6'd0, gain_init_q};
      AddrStatus:   rdata_d = {27'd0, refused_q, cal_fail_i, band_fail_i, loss_q, lock_i};
      AddrLoop:     rdata_d = {11'd0, state_i, icp_i, 6'd0, band_i};
      AddrKvco:     rdata_d = {8'd0, kvco_i};
      AddrOffset:   rdata_d = offset_word;
      default:      rdata_d = '0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else begin
      rdata_q <= rdata_d;
    end
  end

  assign rdata_o         = rdata_q;
  assign enable_o        = enable_q;
  assign autorelock_o    = autorelock_q;
  assign warm_o          = warm_q;
  assign kvco_we_o       = we_i && addr_i == AddrKvco;
  assign offset_we_o     = we_i && addr_i == AddrOffset;
  assign cal_wdata_o     = wdata_i[23:0];
  assign channel_o       = channel_q;
  assign channel_write_o = channel_write_q;
  assign half_step_o     = half_step_q;
  assign gain_init_o     = gain_init_q;
  assign loss_o          = loss_q;
  assign refused_o       = refused_q;

endmodule
