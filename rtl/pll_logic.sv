// Logic of the synthesiser on the buffered reference clock: registers, sequencer, band search,
// gain calibration, accumulator, LMS and lock detection. The sequencer, the band search and the
// gain calibration idle in Run, so each runs on a copy of the reference gated by the kit's
// integrated clock gate, enabled only in a cycle where it has work.

module pll_logic (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        div_i,
  input  logic        early_i,
  input  logic        inwin_i,

  // register port
  input  logic        reg_we_i,
  input  logic [3:0]  reg_addr_i,
  input  logic [31:0] reg_wdata_i,
  output logic [31:0] reg_rdata_o,

  // divider and DTC
  output logic [1:0]  p_o,
  output logic [9:0]  code_o,
  output logic        restart_o,

  // oscillator, pump and detector
  output logic [5:0]  band_o,
  output logic [4:0]  icp_o,
  output logic        preset_o,
  output logic [1:0]  vpre_o,
  output logic [5:0]  flag_delay_o,

  // status
  output logic        lock_o,
  output logic        loss_o,
  output logic        band_fail_o,
  output logic        cal_fail_o,
  output logic        refused_o
);

  localparam logic [28:0] NMin = 29'd469762048;  // 28.0

  logic        early_q, inwin_q;
  logic        residue, residue_q, residue_lms_q;
  logic        step, step_q, step_lms_q;
  logic        near;
  logic        band_clk, band_enable;
  logic        gain_clk, gain_enable;
  logic        gain_busy;
  logic        seq_clk, seq_enable;

  logic        enable, autorelock, warm;
  logic        kvco_we, offset_we;
  logic [23:0] cal_wdata;
  logic [28:0] channel;
  logic        channel_write;
  logic [23:0] half_step;
  logic [9:0]  gain_init;

  logic        search, search_long, offset_start;
  logic [28:0] target, loop_n;
  logic        band_done, band_fast, band_fail;
  logic        racing;
  logic [28:0] band_race_n;
  logic [1:0]  band_vpre;
  logic signed [23:0] race_offset;

  logic        gain_clear, gain_start, gain_calc;
  logic [1:0]  gain_segment;
  logic        gain_race;
  logic [28:0] gain_race_n;
  logic [1:0]  gain_vpre;
  logic        gain_done, gain_fail;
  logic [4:0]  gain_icp;
  logic [23:0] kvco;

  logic        lms_load, lms_scale, lms_run, lms_fail;
  logic [12:0] n_old;
  logic [9:0]  gain;
  logic [5:0]  lms_delay;

  logic        lock_enable, lock, slip, timeout;
  logic [5:0]  lock_delay;
  logic [1:0]  seq_vpre;
  logic        seq_band_fail;
  logic [3:0]  state;

  logic [28:0] sdm_n;
  logic [1:0]  nint;
  logic [23:0] frac;

  // detector flags and the residue that goes with each flag
  // The detector's early flag is high when refd led div. The band search, the gain calibration
  // and LMS work with div leading, so the flag is inverted once here.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      early_q       <= 1'b0;
      inwin_q       <= 1'b0;
      residue_q     <= 1'b0;
      residue_lms_q <= 1'b0;
      step_q        <= 1'b0;
      step_lms_q    <= 1'b0;
    end else begin
      early_q       <= !early_i;
      inwin_q       <= inwin_i;
      residue_q     <= residue;
      residue_lms_q <= residue_q;
      step_q        <= step;
      step_lms_q    <= step_q;
    end
  end

  pll_regs u_regs (
    .clk_i,
    .rst_ni,
    .we_i            (reg_we_i),
    .addr_i          (reg_addr_i),
    .wdata_i         (reg_wdata_i),
    .rdata_o         (reg_rdata_o),
    .enable_o        (enable),
    .autorelock_o    (autorelock),
    .warm_o          (warm),
    .channel_o       (channel),
    .channel_write_o (channel_write),
    .half_step_o     (half_step),
    .gain_init_o     (gain_init),
    .kvco_we_o       (kvco_we),
    .offset_we_o     (offset_we),
    .cal_wdata_o     (cal_wdata),
    .lock_i          (lock),
    .slip_i          (slip),
    .band_fail_i     (seq_band_fail),
    .cal_fail_i      (cal_fail_o),
    .timeout_i       (timeout),
    .band_i          (band_o),
    .icp_i           (icp_o),
    .gain_i          (gain),
    .state_i         (state),
    .kvco_i          (kvco),
    .offset_i        (race_offset),
    .loss_o,
    .refused_o
  );

  // Sequencer clock. In Run the sequencer waits for a slip, a channel write or a CONTROL
  // write that clears enable, and every other input it reads there is held.
  assign seq_enable = !lms_run || slip || channel_write || !enable;

  sg13g2_lgcp_1 u_seq_gate (
    .GCLK (seq_clk),
    .CLK  (clk_i),
    .GATE (seq_enable)
  );

  pll_seq u_seq (
    .clk_i           (seq_clk),
    .rst_ni,
    .enable_i        (enable),
    .autorelock_i    (autorelock),
    .warm_i          (warm),
    .channel_i       (channel),
    .channel_write_i (channel_write),
    .search_o        (search),
    .search_long_o   (search_long),
    .offset_o        (offset_start),
    .target_o        (target),
    .loop_n_o        (loop_n),
    .band_done_i     (band_done),
    .band_fail_i     (band_fail),
    .gain_clear_o    (gain_clear),
    .gain_start_o    (gain_start),
    .gain_segment_o  (gain_segment),
    .gain_calc_o     (gain_calc),
    .gain_done_i     (gain_done),
    .gain_fail_i     (gain_fail),
    .gain_vpre_i     (gain_vpre),
    .icp_i           (gain_icp),
    .lms_load_o      (lms_load),
    .lms_scale_o     (lms_scale),
    .lms_run_o       (lms_run),
    .n_old_o         (n_old),
    .lms_fail_i      (lms_fail),
    .lock_enable_o   (lock_enable),
    .lock_i          (lock),
    .slip_i          (slip),
    .preset_o,
    .vpre_o          (seq_vpre),
    .icp_o,
    .band_fail_o     (seq_band_fail),
    .cal_fail_o,
    .timeout_o       (timeout),
    .state_o         (state)
  );

  // Band search clock: a request, a race, the cycle that clears done or a write of the race
  // offset. Idle and without a request, pll_band holds every register, so it needs no edge then.
  assign band_enable = search || offset_start || gain_race || racing || band_done || offset_we;

  sg13g2_lgcp_1 u_band_gate (
    .GCLK (band_clk),
    .CLK  (clk_i),
    .GATE (band_enable)
  );

  pll_band u_band (
    .clk_i       (band_clk),
    .rst_ni,
    .search_i    (search),
    .long_i      (search_long),
    .offset_i    (offset_start),
    .race_i      (gain_race),
    .target_i    (target),
    .half_step_i (half_step),
    .race_n_i    (gain_race_n),
    .race_long_i (1'b1),
    .early_i     (early_q),
    .inwin_i     (inwin_q),
    .offset_load_i  (offset_we),
    .offset_value_i (cal_wdata),
    .band_o,
    .restart_o,
    .racing_o    (racing),
    .race_n_o    (band_race_n),
    .vpre_o      (band_vpre),
    .done_o      (band_done),
    .fast_o      (band_fast),
    .fail_o      (band_fail),
    .offset_o    (race_offset)
  );

  // gain calibration clock, from a request until pll_gain is idle again, and on a KVCO write
  assign gain_enable = gain_clear || gain_start || gain_calc || gain_busy || kvco_we;

  sg13g2_lgcp_1 u_gain_gate (
    .GCLK (gain_clk),
    .CLK  (clk_i),
    .GATE (gain_enable)
  );

  pll_gain u_gain (
    .clk_i       (gain_clk),
    .rst_ni,
    .clear_i     (gain_clear),
    .start_i     (gain_start),
    .segment_i   (gain_segment),
    .centre_i    (target),
    .race_o      (gain_race),
    .race_n_o    (gain_race_n),
    .vpre_o      (gain_vpre),
    .race_done_i (band_done),
    .race_fast_i (band_fast),
    .done_o      (gain_done),
    .calc_i      (gain_calc),
    .n_i         (channel),
    .icp_o       (gain_icp),
    .kvco_load_i  (kvco_we),
    .kvco_value_i (cal_wdata),
    .fail_o      (gain_fail),
    .kvco_o      (kvco),
    .busy_o      (gain_busy)
  );

  pll_lms u_lms (
    .clk_i,
    .rst_ni,
    .load_i       (lms_load),
    .gain_init_i  (gain_init),
    .enable_i     (lms_run),
    .early_i      (early_q),
    .residue_i    (residue_lms_q),
    .step_i       (step_lms_q),
    .near_i       (near),
    .scale_i      (lms_scale),
    .n_old_i      (n_old),
    .n_new_i      (channel[28:16]),
    .gain_o       (gain),
    .flag_delay_o (lms_delay),
    .fail_o       (lms_fail)
  );

  pll_lock u_lock (
    .clk_i,
    .rst_ni,
    .clear_i      (lms_load),
    .enable_i     (lock_enable),
    .inwin_i      (inwin_q),
    .early_i      (early_q),
    .lock_o       (lock),
    .slip_o       (slip),
    .flag_delay_o (lock_delay)
  );

  // accumulator on the race fraction while racing, else on the sequencer's target
  assign sdm_n = racing ? band_race_n : loop_n;
  assign nint  = (sdm_n < NMin) ? 2'd0 : sdm_n[25:24];
  assign frac  = (sdm_n < NMin) ? 24'd0 : sdm_n[23:0];
  assign near  = frac[23:21] == 3'd0 || frac[23:21] == 3'd7;

  pll_sdm u_sdm (
    .clk_i,
    .rst_ni,
    .div_i,
    .restart_i (restart_o),
    .frac_i    (frac),
    .nint_i    (nint),
    .gain_i    (gain),
    .p_o,
    .code_o,
    .residue_o (residue),
    .step_o    (step)
  );

  assign vpre_o       = (band_vpre != 2'd0) ? band_vpre : seq_vpre;
  assign flag_delay_o = lock_enable ? lock_delay : 6'd32;
  assign lock_o       = lock;
  assign band_fail_o  = seq_band_fail;

endmodule
