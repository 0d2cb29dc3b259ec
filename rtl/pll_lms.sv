// Sign-sign LMS of the DTC gain. In lock the residual phase error is correlated with the sign of
// the accumulator residue that set the code: a gain that is too high makes the error grow with
// the residue. An update is accepted only when the residue's sign differs from that of the last
// accepted update, so that an integer channel, whose residue never changes sign, cannot walk the
// gain away. The early flag's sampler delay is servoed to a 50% flag so that a static phase
// offset does not bias the sign. A gain that reaches either limit is a calibration failure.

module pll_lms #(
  parameter logic [9:0] GainMin   = 10'd128,
  parameter logic [9:0] GainMax   = 10'd1023,
  parameter int unsigned DelayFrac = 4
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        load_i,
  input  logic [9:0]  gain_init_i,
  input  logic        enable_i,
  input  logic        early_i,
  input  logic        residue_i,

  // gain scaled by n_old / n_new at a hop
  input  logic        scale_i,
  input  logic [12:0] n_old_i,
  input  logic [12:0] n_new_i,

  output logic [9:0]  gain_o,
  output logic [5:0]  flag_delay_o,
  output logic        fail_o
);

  localparam int unsigned DelayBits = 6 + DelayFrac;

  logic [9:0]           gain_d, gain_q;
  logic                 last_d, last_q;
  logic                 last_valid_d, last_valid_q;
  logic                 fail_d, fail_q;
  logic [DelayBits-1:0] delay_d, delay_q;
  logic                 accept;
  logic                 lower;

  // scaling search
  logic                 scaling_d, scaling_q;
  logic [3:0]           bit_d, bit_q;
  logic [9:0]           scale_gain_d, scale_gain_q;
  logic [12:0]          n_old_d, n_old_q, n_new_d, n_new_q;
  logic [9:0]           trial, scaled;
  logic [24:0]          lhs, rhs;

  assign accept = enable_i && !scaling_q && !fail_q && (!last_valid_q || residue_i != last_q);
  assign lower  = early_i ^ residue_i;
  assign trial  = gain_q | (10'd1 << bit_q);
  assign lhs    = (25'(trial) * 25'd2 - 25'd1) * 25'(n_new_q);
  assign rhs    = 25'(scale_gain_q) * 25'd2 * 25'(n_old_q);
  assign scaled = (lhs <= rhs) ? trial : gain_q;

  always_comb begin
    gain_d       = gain_q;
    last_d       = last_q;
    last_valid_d = last_valid_q;
    fail_d       = fail_q;
    delay_d      = delay_q;
    scaling_d    = scaling_q;
    bit_d        = bit_q;
    scale_gain_d = scale_gain_q;
    n_old_d      = n_old_q;
    n_new_d      = n_new_q;

    if (load_i) begin
      gain_d       = gain_init_i;
      last_valid_d = 1'b0;
      fail_d       = 1'b0;
      delay_d      = DelayBits'(32) << DelayFrac;
    end else if (scale_i) begin
      scaling_d    = 1'b1;
      scale_gain_d = gain_q;
      n_old_d      = n_old_i;
      n_new_d      = n_new_i;
      gain_d       = '0;
      bit_d        = 4'd9;
      last_valid_d = 1'b0;
    end else if (scaling_q) begin
      // rounded gain * n_old / n_new, one bit a cycle
      gain_d = scaled;
      if (bit_q == 4'd0) begin
        scaling_d = 1'b0;
        if (scaled < GainMin) gain_d = GainMin;
      end else begin
        bit_d = bit_q - 4'd1;
      end
    end else if (enable_i && !fail_q) begin
      // flag servo
      if (early_i) begin
        if (delay_q != '0) delay_d = delay_q - DelayBits'(1);
      end else begin
        if (delay_q != '1) delay_d = delay_q + DelayBits'(1);
      end

      // gain update
      if (accept) begin
        last_d       = residue_i;
        last_valid_d = 1'b1;
        if (lower) begin
          if (gain_q <= GainMin) fail_d = 1'b1;
          else gain_d = gain_q - 10'd1;
        end else begin
          if (gain_q >= GainMax) fail_d = 1'b1;
          else gain_d = gain_q + 10'd1;
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gain_q       <= 10'd580;
      last_q       <= 1'b0;
      last_valid_q <= 1'b0;
      fail_q       <= 1'b0;
      delay_q      <= DelayBits'(32) << DelayFrac;
      scaling_q    <= 1'b0;
      bit_q        <= '0;
      scale_gain_q <= '0;
      n_old_q      <= '0;
      n_new_q      <= '0;
    end else begin
      gain_q       <= gain_d;
      last_q       <= last_d;
      last_valid_q <= last_valid_d;
      fail_q       <= fail_d;
      delay_q      <= delay_d;
      scaling_q    <= scaling_d;
      bit_q        <= bit_d;
      scale_gain_q <= scale_gain_d;
      n_old_q      <= n_old_d;
      n_new_q      <= n_new_d;
    end
  end

  assign gain_o       = gain_q;
  assign flag_delay_o = delay_q[DelayBits-1 -: 6];
  assign fail_o       = fail_q;

endmodule
