// Oscillator gain calibration and pump current. In the band that a search to a segment's centre
// chose, we race 1024 cycles with vctrl preset to 0.3 V and then 0.9 V, and an 8-bit search on
// the fraction over 20 MHz either side of the centre finds each frequency. The difference D, in
// steps of 40 MHz / 256, stands for KVCO. The pump code is then the nearest to LoopGain * N / D,
// so that Icp * KVCO / N stays at 400 uA * 32 MHz/V / 29.6; a hop takes D from its segment.

module pll_gain #(
  parameter logic [11:0] LoopGain  = 12'd2125,        // 2 * 16 * 122.88 / 29.6, scaled by 16
  parameter logic [14:0] Step      = 15'd20972,       // 0.15625 MHz in fraction units
  parameter logic [28:0] Segment1  = 29'd489222062,   // 29.16
  parameter logic [28:0] Segment2  = 29'd501301740,   // 29.88
  parameter int unsigned SettleCycles = 12
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        clear_i,

  // measurement of one segment
  input  logic        start_i,
  input  logic [1:0]  segment_i,
  input  logic [28:0] centre_i,
  output logic        race_o,
  output logic [28:0] race_n_o,
  output logic [1:0]  vpre_o,
  input  logic        race_done_i,
  input  logic        race_fast_i,
  output logic        done_o,

  // pump code for a channel
  input  logic        calc_i,
  input  logic [28:0] n_i,
  output logic [4:0]  icp_o,

  // spans written for a warm start, one byte a segment
  input  logic        kvco_load_i,
  input  logic [23:0] kvco_value_i,

  output logic        fail_o,
  output logic [23:0] kvco_o
);

  typedef enum logic [2:0] {
    Idle, Settle, Race, Wait, Calc
  } state_e;

  localparam logic [1:0] VpreMid  = 2'd0;
  localparam logic [1:0] VpreLow  = 2'd1;
  localparam logic [1:0] VpreHigh = 2'd2;

  state_e      state_d, state_q;
  logic [1:0]  segment_d, segment_q;
  logic [28:0] centre_d, centre_q;
  logic        high_d, high_q;
  logic [7:0]  sar_d, sar_q;
  logic [2:0]  bit_d, bit_q;
  logic [7:0]  low_d, low_q;
  logic [3:0]  count_d, count_q;
  logic [2:0][7:0] span_d, span_q;
  logic [2:0]  valid_d, valid_q;
  logic        fail_d, fail_q;
  logic        done_d, done_q;
  logic        race_d, race_q;
  logic [28:0] race_n_d, race_n_q;
  logic [4:0]  icp_d, icp_q;
  logic [4:0]  code_d, code_q;
  logic [12:0] n_d, n_q;
  logic [1:0]  calc_segment;
  logic [7:0]  trial;
  logic [7:0]  span;
  logic [5:0]  code_trial;
  logic [4:0]  code_bits;
  logic [12:0] n_top;
  logic [26:0] lhs, rhs, lhs_top;

  assign trial        = sar_q | (8'd1 << bit_q);
  assign calc_segment = (n_i < Segment1) ? 2'd0 : (n_i < Segment2) ? 2'd1 : 2'd2;
  assign span         = span_q[segment_q];
  assign code_trial   = {1'b0, code_q | (5'd1 << bit_q)};
  assign code_bits    = code_trial[4:0];
  assign n_top        = n_i[28:16];
  assign lhs          = (27'(code_trial) * 27'd2 - 27'd1) * 27'(span) << 12;
  assign lhs_top      = 27'(63) * 27'(span) << 12;
  assign rhs          = 27'(n_q) * 27'(LoopGain);

  function automatic logic [28:0] race_point(input logic [28:0] centre, input logic [7:0] x);
    return centre - 29'(Step) * 29'd128 + 29'(Step) * 29'(x);
  endfunction

  always_comb begin
    state_d   = state_q;
    segment_d = segment_q;
    centre_d  = centre_q;
    high_d    = high_q;
    sar_d     = sar_q;
    bit_d     = bit_q;
    low_d     = low_q;
    count_d   = count_q;
    span_d    = span_q;
    valid_d   = valid_q;
    fail_d    = fail_q;
    done_d    = 1'b0;
    race_d    = 1'b0;
    race_n_d  = race_n_q;
    icp_d     = icp_q;
    code_d    = code_q;
    n_d       = n_q;

    if (clear_i) begin
      state_d = Idle;
      valid_d = '0;
      fail_d  = 1'b0;
      icp_d   = 5'd16;
    end else if (start_i) begin
      state_d   = Settle;
      segment_d = segment_i;
      centre_d  = centre_i;
      high_d    = 1'b0;
      sar_d     = '0;
      bit_d     = 3'd7;
      count_d   = '0;
    end else if (calc_i) begin
      if (valid_q[calc_segment]) begin
        state_d   = Calc;
        segment_d = calc_segment;
        n_d       = n_top;
        code_d    = '0;
        bit_d     = 3'd4;
      end else begin
        icp_d = 5'd16;
      end
    end else begin
      case (state_q)
        // wait for the preset to reach its new voltage
        Settle: begin
          count_d = count_q + 4'd1;
          if (count_q == 4'(SettleCycles - 1)) begin
            state_d  = Race;
            race_d   = 1'b1;
            race_n_d = race_point(centre_q, trial);
          end
        end

        Race: state_d = Wait;

        Wait: begin
          if (race_done_i) begin
            if (race_fast_i) sar_d = trial;
            if (bit_q != 3'd0) begin
              bit_d    = bit_q - 3'd1;
              state_d  = Race;
              race_d   = 1'b1;
              race_n_d = race_point(centre_q, sar_d | (8'd1 << (bit_q - 3'd1)));
            end else if (!high_q) begin
              low_d   = sar_d;
              high_d  = 1'b1;
              sar_d   = '0;
              bit_d   = 3'd7;
              count_d = '0;
              state_d = Settle;
            end else begin
              // a search that ends at either end of its range has lost the frequency
              span_d[segment_q]  = sar_d - low_q;
              valid_d[segment_q] = 1'b1;
              if (low_q == 8'd0 || sar_d == 8'd255 || sar_d <= low_q) fail_d = 1'b1;
              state_d = Idle;
              done_d  = 1'b1;
            end
          end
        end

        // nearest code to LoopGain * N / span
        Calc: begin
          if (lhs <= rhs) code_d = code_bits;
          if (bit_q == 3'd0) begin
            state_d = Idle;
            icp_d   = code_d;
            if (code_d == 5'd0) begin
              icp_d  = 5'd1;
              fail_d = 1'b1;
            end
            if (code_d == 5'd31 && lhs_top <= rhs) fail_d = 1'b1;
          end else begin
            bit_d = bit_q - 3'd1;
          end
        end

        default: state_d = Idle;
      endcase
    end

    if (kvco_load_i) begin
      span_d  = kvco_value_i;
      valid_d = '1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= Idle;
      segment_q <= '0;
      centre_q  <= '0;
      high_q    <= 1'b0;
      sar_q     <= '0;
      bit_q     <= '0;
      low_q     <= '0;
      count_q   <= '0;
      span_q    <= '0;
      valid_q   <= '0;
      fail_q    <= 1'b0;
      done_q    <= 1'b0;
      race_q    <= 1'b0;
      race_n_q  <= '0;
      icp_q     <= 5'd16;
      code_q    <= '0;
      n_q       <= '0;
    end else begin
      state_q   <= state_d;
      segment_q <= segment_d;
      centre_q  <= centre_d;
      high_q    <= high_d;
      sar_q     <= sar_d;
      bit_q     <= bit_d;
      low_q     <= low_d;
      count_q   <= count_d;
      span_q    <= span_d;
      valid_q   <= valid_d;
      fail_q    <= fail_d;
      done_q    <= done_d;
      race_q    <= race_d;
      race_n_q  <= race_n_d;
      icp_q     <= icp_d;
      code_q    <= code_d;
      n_q       <= n_d;
    end
  end

  assign race_o   = race_q;
  assign race_n_o = race_n_q;
  assign vpre_o   = (state_q == Idle || state_q == Calc) ? VpreMid : high_q ? VpreHigh : VpreLow;
  assign done_o   = done_q;
  assign icp_o    = icp_q;
  assign fail_o   = fail_q;
  assign kvco_o   = span_q;

endmodule
