// Sign-sign LMS of the DTC gain. In lock the residual phase error is correlated with the sign of
// the accumulator residue that set the code: a gain that is too high makes the error grow with
// the residue. An update is accepted only when the residue's sign differs from that of the last
// accepted update, so that an integer channel, whose residue never changes sign, cannot walk the
// gain away. Near an integer channel (near_i, fraction within an eighth of an integer) the
// residue ramps slowly and the loop follows the ramp, so only a wrap tells the sign of the gain
// error; there the updates are taken in the cycle of a large residue step (step_i) and the three
// after it instead. The early flag's sampler delay is servoed to a 50% flag so that a static
// phase offset does not bias the sign. A gain that reaches either limit is a calibration failure.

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
  input  logic        step_i,
  input  logic        near_i,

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
  logic [1:0]           burst_d, burst_q;
  logic                 last_d, last_q;
  logic                 last_valid_d, last_valid_q;
  logic                 fail_d, fail_q;
  logic [DelayBits-1:0] delay_d, delay_q;
  logic                 accept;
  logic                 lower;

  // scaling search
  logic                 scaling_d, scaling_q;
  logic                 scale_clk, scale_enable;
  logic [3:0]           bit_d, bit_q;
  logic [24:0]          bound_d, bound_q;
  logic [22:0]          product_d, product_q;
  logic [21:0]          shifted_d, shifted_q;
  logic [22:0]          candidate;
  logic                 take;
  logic [9:0]           trial, scaled;

  assign accept = enable_i && !scaling_q && !fail_q
               && (near_i ? (step_i || burst_q != 2'd0) : (!last_valid_q || residue_i != last_q));
  assign lower  = early_i ^ residue_i;
  assign trial  = gain_q | (10'd1 << bit_q);

  // Rounded gain * n_old / n_new, one bit a cycle: a trial is kept while
  // (2 * trial - 1) * n_new <= 2 * gain * n_old. The left side is carried as a running sum,
  // product_q = gain_q * n_new and shifted_q = n_new << bit_q, so that a cycle holds one add and
  // one compare, and bound_q = 2 * gain * n_old + n_new is formed once at the request.
  assign candidate = product_q + 23'(shifted_q);
  assign take      = {1'b0, candidate, 1'b0} <= bound_q;
  assign scaled    = take ? trial : gain_q;

  always_comb begin
    gain_d       = gain_q;
    burst_d      = burst_q;
    last_d       = last_q;
    last_valid_d = last_valid_q;
    fail_d       = fail_q;
    delay_d      = delay_q;
    scaling_d    = scaling_q;
    bit_d        = bit_q;
    bound_d      = bound_q;
    product_d    = product_q;
    shifted_d    = shifted_q;

    if (load_i) begin
      gain_d       = gain_init_i;
      burst_d      = '0;
      last_valid_d = 1'b0;
      fail_d       = 1'b0;
      delay_d      = DelayBits'(32) << DelayFrac;
    end else if (scale_i) begin
      scaling_d    = 1'b1;
      bound_d      = 25'(gain_q) * 25'(n_old_i) * 25'd2 + 25'(n_new_i);
      product_d    = '0;
      shifted_d    = 22'(n_new_i) << 9;
      gain_d       = '0;
      bit_d        = 4'd9;
      burst_d      = '0;
      last_valid_d = 1'b0;
    end else if (scaling_q) begin
      gain_d    = scaled;
      shifted_d = shifted_q >> 1;
      if (take) product_d = candidate;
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
      if (step_i) burst_d = 2'd3;
      else if (burst_q != 2'd0) burst_d = burst_q - 2'd1;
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
      burst_q      <= '0;
      last_q       <= 1'b0;
      last_valid_q <= 1'b0;
      fail_q       <= 1'b0;
      delay_q      <= DelayBits'(32) << DelayFrac;
      scaling_q    <= 1'b0;
    end else begin
      gain_q       <= gain_d;
      burst_q      <= burst_d;
      last_q       <= last_d;
      last_valid_q <= last_valid_d;
      fail_q       <= fail_d;
      delay_q      <= delay_d;
      scaling_q    <= scaling_d;
    end
  end

  // scaling registers on a gated clock, which runs only from the request to the last bit
  assign scale_enable = scale_i || scaling_q;

  sg13g2_lgcp_1 u_scale_gate (
    .GCLK (scale_clk),
    .CLK  (clk_i),
    .GATE (scale_enable)
  );

  always_ff @(posedge scale_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      bit_q     <= '0;
      bound_q   <= '0;
      product_q <= '0;
      shifted_q <= '0;
    end else begin
      bit_q     <= bit_d;
      bound_q   <= bound_d;
      product_q <= product_d;
      shifted_q <= shifted_d;
    end
  end

  assign gain_o       = gain_q;
  assign flag_delay_o = delay_q[DelayBits-1 -: 6];
  assign fail_o       = fail_q;

endmodule
