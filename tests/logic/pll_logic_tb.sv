// Self-checking bench of pll_logic around an event model of the analog loop

`timescale 1ps/1fs

module pll_logic_tb;

  localparam real TRef = 8000.0;   // ps
  localparam real FRef = 125.0e6;

  // plant parameters, from plusargs
  real   f_high, f_low, kvco, kvco_ratio, step_ratio, shift;
  real   dtc_span, dtc_inl, t_dtc0, t_start, t_divout;
  real   icp_unit, pump_mismatch, t_reset, r1, c1, c2, t_preset, tau_preset;
  real   window_lag, window_lead, flag_step, flag_span, vctrl_min, vctrl_max;
  bit    flag_fixed;
  int    seed;
  string case_name;

  // dut
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        div = 1'b0;
  logic        early = 1'b0;
  logic        inwin = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = '0;
  logic [31:0] wdata = '0;
  logic [31:0] rdata;
  logic [1:0]  p;
  logic [9:0]  code;
  logic        restart;
  logic [5:0]  band;
  logic [4:0]  icp;
  logic        preset;
  logic [1:0]  vpre;
  logic [5:0]  flag_delay;
  logic        lock, loss, band_fail, cal_fail, refused;

  pll_logic dut (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .div_i        (div),
    .early_i      (early),
    .inwin_i      (inwin),
    .reg_we_i     (we),
    .reg_addr_i   (addr),
    .reg_wdata_i  (wdata),
    .reg_rdata_o  (rdata),
    .p_o          (p),
    .code_o       (code),
    .restart_o    (restart),
    .band_o       (band),
    .icp_o        (icp),
    .preset_o     (preset),
    .vpre_o       (vpre),
    .flag_delay_o (flag_delay),
    .lock_o       (lock),
    .loss_o       (loss),
    .band_fail_o  (band_fail),
    .cal_fail_o   (cal_fail),
    .refused_o    (refused)
  );

  // ------------------------------------------------------------------------------------------
  // oscillator: f(band, vctrl) = f0(band) + k(band) * ((v - 0.6) + sv * (v - 0.6)^2 / 0.6)

  real f0 [64];
  real k0 [64];
  real sv;
  real stuck_hz = 0.0;
  bit  stuck = 1'b0;

  function automatic real osc_hz(input int b, input real v);
    real dv;
    dv = v - 0.6;
    return f0[b] + shift + k0[b] * (dv + sv * dv * dv / 0.6);
  endfunction

  function automatic real kvco_true(input int b);
    return (osc_hz(b, 0.9) - osc_hz(b, 0.3)) / 0.6;
  endfunction

  function automatic int nearest_band(input real f);
    int  best;
    real err;
    best = 0;
    err  = 1.0e30;
    for (int b = 0; b < 64; b++) begin
      if ((osc_hz(b, 0.6) - f) ** 2 < err) begin
        err  = (osc_hz(b, 0.6) - f) ** 2;
        best = b;
      end
    end
    return best;
  endfunction

  task automatic build_bands();
    real sb, mean_step, step0, step63, span;
    // half of the gain ratio across bands, half across the window
    sb = ($sqrt(kvco_ratio) - 1.0) / ($sqrt(kvco_ratio) + 1.0);
    sv = sb;
    for (int b = 0; b < 64; b++) k0[b] = kvco * (1.0 + sb * (31.5 - b) / 31.5);
    // band steps fall from band 0 to band 63 by step_ratio
    span      = (f_high - 0.3 * k0[0] * (1.0 - sv / 2.0)) - (f_low + 0.3 * k0[63] * (1.0 - sv / 2.0));
    mean_step = span / 63.0;
    step0     = 2.0 * mean_step * step_ratio / (1.0 + step_ratio);
    step63    = 2.0 * mean_step / (1.0 + step_ratio);
    f0[0]     = f_high - 0.3 * k0[0] - sv * 0.09 * k0[0] / 0.6;
    for (int b = 1; b < 64; b++) f0[b] = f0[b-1] - (step0 + (step63 - step0) * (b - 1) / 62.0);
  endtask

  // ------------------------------------------------------------------------------------------
  // loop filter and pump

  real v1 = 0.6, v2 = 0.6;
  real t_filter = 0.0;

  function automatic real vpre_volts(input logic [1:0] code_value);
    return (code_value == 2'd1) ? 0.3 : (code_value == 2'd2) ? 0.9 : 0.6;
  endfunction

  task automatic relax(input real t);
    real dt, total, d, a, target;
    dt = (t - t_filter) * 1.0e-12;
    if (dt <= 0.0) return;
    if (preset) begin
      target = vpre_volts(vpre);
      a  = $exp(-dt / tau_preset);
      v1 = target + (v1 - target) * a;
      v2 = target + (v2 - target) * a;
    end else begin
      total = (c1 * v1 + c2 * v2) / (c1 + c2);
      d     = (v2 - v1) * $exp(-dt * (c1 + c2) / (r1 * c1 * c2));
      v2    = total + d * c1 / (c1 + c2);
      v1    = total - d * c2 / (c1 + c2);
    end
    t_filter = t;
  endtask

  // ------------------------------------------------------------------------------------------
  // phase of the oscillator, re-anchored whenever vctrl or the band moves

  real  t_anchor = 0.0;
  real  phase_anchor = 0.0;
  real  f_now = 3.7e-3;          // cycles per ps

  function automatic real phase_at(input real t);
    return phase_anchor + f_now * (t - t_anchor);
  endfunction

  task automatic retune();
    phase_anchor = phase_at($realtime);
    t_anchor     = $realtime;
    relax($realtime);
    if (v2 < vctrl_min) v2 = vctrl_min;
    if (v2 > vctrl_max) v2 = vctrl_max;
    f_now = (stuck ? stuck_hz : osc_hz(band, v2)) * 1.0e-12;
  endtask

  // ------------------------------------------------------------------------------------------
  // detector and pump: tri-state, early and in-window flags, charge with reset overlap

  int  pfd_state = 0;           // 1 up (refd first), -1 down (div first)
  real pfd_t0 = 0.0;
  bit  pfd_on = 1'b0;
  bit  ignore_refd = 1'b0;

  // record of pairs, and of the oscillator's phase at each reference edge
  localparam int Ring = 4096;
  real edge_phase [Ring];
  real edge_time [Ring];
  int  edges = 0;
  real err_ring [Ring];
  real lag_ring [Ring];
  int  pairs = 0;
  real last_ref = 0.0;

  task automatic complete(input real e);
    real threshold, q, i_up, i_down;
    err_ring[pairs % Ring] = e;
    lag_ring[pairs % Ring] = ($realtime - last_ref);
    pairs++;
    threshold = flag_threshold();
    early <= #50 !(e < threshold);
    inwin <= #50 (e < window_lag && e > -window_lead);
    if (!preset && icp != 5'd0) begin
      i_up   = icp_unit * icp * (1.0 + pump_mismatch / 2.0);
      i_down = icp_unit * icp * (1.0 - pump_mismatch / 2.0);
      q      = i_up * ((e > 0.0 ? e : 0.0) + t_reset) * 1.0e-12
             - i_down * ((e < 0.0 ? -e : 0.0) + t_reset) * 1.0e-12;
      relax($realtime);
      v2 = v2 + q / c2;
    end
    retune();
  endtask

  // The sampler's delay moves flag_step a code about code 32 and saturates at flag_span. A fixed
  // sampler ignores the code.
  function automatic real flag_threshold();
    real t;
    if (flag_fixed) return 0.0;
    t = (int'(flag_delay) - 32) * flag_step;
    if (t > flag_span) t = flag_span;
    if (t < -flag_span) t = -flag_span;
    return t;
  endfunction

  task automatic pfd_refd();
    if (!pfd_on) return;
    if (pfd_state == -1) begin
      pfd_state = 0;
      complete(pfd_t0 - $realtime);
    end else if (pfd_state == 0) begin
      pfd_state = 1;
      pfd_t0    = $realtime;
    end
  endtask

  task automatic pfd_div();
    if (!pfd_on) return;
    if (pfd_state == 1) begin
      pfd_state = 0;
      complete($realtime - pfd_t0);
    end else if (pfd_state == 0) begin
      pfd_state = -1;
      pfd_t0    = $realtime;
    end
  endtask

  // DTC: fixed delay, code times its step, and a bow of dtc_inl
  function automatic real dtc_delay(input logic [9:0] code_value);
    real x;
    x = code_value / 1023.0;
    return t_dtc0 + code_value * dtc_span / 1023.0 + 4.0 * dtc_inl * x * (1.0 - x);
  endfunction

  always @(posedge clk) begin
    bit skip;
    skip = ignore_refd;
    ignore_refd = 1'b0;

    last_ref = $realtime;
    #(dtc_delay(code));
    if (!skip) pfd_refd();
  end

  // ------------------------------------------------------------------------------------------
  // divider: counts 28 + p oscillator cycles; restart stops it and holds the detector

  bit  div_running = 1'b0;
  real div_boundary = 0.0;
  int  div_generation = 0;

  always @(posedge restart) begin
    div_running = 1'b0;
    pfd_on      = 1'b0;
    pfd_state   = 0;
    div_generation++;
  end

  task automatic start_divider();
    real start_phase;
    retune();
    start_phase  = phase_at($realtime);
    div_boundary = $ceil(start_phase) + 28.0 + p - 1.0;
    div_running  = 1'b1;
    pfd_on       = 1'b1;
    pfd_state    = 0;
    div_generation++;
  endtask

  // The divider wakes at least every 500 ps to pick up a new frequency, which leaves an edge
  // late by at most the frequency step times 500 ps. Icarus grows without bound on a fork and
  // disable in a loop, so it is not used here.
  always begin
    real t_boundary;
    int  generation;
    wait (div_running);
    t_boundary = t_anchor + (div_boundary - phase_anchor) / f_now;
    if (t_boundary - $realtime > 500.0) begin
      #500;
    end else begin
      generation = div_generation;
      if (t_boundary > $realtime) #(t_boundary - $realtime);
      if (!(div_running && generation == div_generation)) begin
        #1;
      end else if (phase_at($realtime) < div_boundary - 1.0e-4) begin
        #0.001;
      end else begin
        #(t_divout);
        if (div_running && generation == div_generation) begin
          div = 1'b1;
          pfd_div();
          #1;
          div_boundary = div_boundary + 28.0 + p;
          #2000 div = 1'b0;
        end
      end
    end
  end

  // ------------------------------------------------------------------------------------------
  // reference, and the divider start on the first edge after restart falls

  bit restart_before;

  initial begin
    forever begin
      bit start;
      #(TRef / 2.0 - 1.0);
      restart_before = restart;
      start = !restart_before && !div_running && rst_n;
      if (start) ignore_refd = 1'b1;
      #1;
      clk = 1'b1;
      retune();
      edge_phase[edges % Ring] = phase_at($realtime);
      edge_time[edges % Ring]  = $realtime;
      edges++;
      if (start) begin
        fork
          begin
            #(t_start);
            start_divider();
          end
        join_none
      end
      #(TRef / 2.0);
      clk = 1'b0;
      retune();
    end
  end

  // ------------------------------------------------------------------------------------------
  // checks

  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("check %s %s PASS %s", case_name, name, detail);
    end else begin
      failures++;
      $display("check %s %s FAIL %s", case_name, name, detail);
    end
  endtask

  function automatic real n_of(input longint channel_value);
    return channel_value / 16777216.0;
  endfunction

  function automatic longint channel_of(input real n);
    return longint'(n * 16777216.0 + 0.5);
  endfunction

  task automatic reg_write(input logic [3:0] address, input longint data);
    @(negedge clk);
    we    = 1'b1;
    addr  = address;
    wdata = data[31:0];
    @(negedge clk);
    we = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] address, output logic [31:0] data);
    @(negedge clk);
    addr = address;
    @(negedge clk);
    data = rdata;
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // cycles until lock, or -1
  task automatic wait_lock(input int limit, output int taken);
    taken = -1;
    for (int i = 0; i < limit; i++) begin
      @(posedge clk);
      if (lock) begin
        taken = i;
        break;
      end
    end
  endtask

  localparam int StateClose = 3;
  localparam int StateHop   = 8;
  localparam int StateRun   = 9;
  localparam int StateFail  = 10;

  // cycles until the sequencer reaches a state, or -1
  task automatic wait_state(input int state, input int limit, output int taken);
    taken = -1;
    for (int i = 0; i < limit; i++) begin
      @(posedge clk);
      if (dut.u_seq.state_q == state) begin
        taken = i;
        break;
      end
      if (dut.u_seq.state_q == StateFail) break;
    end
  endtask

  // peak-to-peak error over the last n pairs; the static offset of the pump is left out
  function automatic real error_spread(input int n);
    real low, high;
    low  = 1.0e9;
    high = -1.0e9;
    for (int i = 1; i <= n && i <= pairs; i++) begin
      if (err_ring[(pairs - i) % Ring] < low) low = err_ring[(pairs - i) % Ring];
      if (err_ring[(pairs - i) % Ring] > high) high = err_ring[(pairs - i) % Ring];
    end
    return high - low;
  endfunction

  function automatic real error_mean(input int n);
    real sum;
    sum = 0.0;
    for (int i = 1; i <= n && i <= pairs; i++) sum += err_ring[(pairs - i) % Ring];
    return sum / n;
  endfunction

  task automatic lag_range(input int n, output real low, output real high);
    low  = 1.0e9;
    high = -1.0e9;
    for (int i = 1; i <= n && i <= pairs; i++) begin
      if (lag_ring[(pairs - i) % Ring] < low) low = lag_ring[(pairs - i) % Ring];
      if (lag_ring[(pairs - i) % Ring] > high) high = lag_ring[(pairs - i) % Ring];
    end
  endtask

  function automatic real ideal_gain(input real n);
    return 1.0e12 / (n * FRef) / (dtc_span / 1023.0);
  endfunction

  real channel_n;
  real target_hz;
  real gain_at_lock;

  // start up with the channel and wait for the run state
  // Start-up with the channel, to the run state. With +warm_kvco and +warm_offset, which the bench
  // takes from the corner's cold case, the start is warm and skips the calibration.
  int warm_kvco = -1;
  int warm_offset = 0;

  // A warm start reaches the run state in about 550 cycles, and this bound leaves room for a lock
  // timeout and one more search, so that a start that cannot succeed ends early.
  localparam int WarmRunLimit = 8000;

  task automatic cold_start(input real n, input int autorelock, output int taken,
                            input int gain_init = 0, input bit force_cold = 0);
    bit warm;
    warm = warm_kvco >= 0 && !force_cold;
    channel_n = n;
    target_hz = n * FRef;
    rst_n = 1'b0;
    cycles(4);
    rst_n = 1'b1;
    cycles(2);
    reg_write(4'h1, channel_of(n));
    if (gain_init != 0) reg_write(4'h3, gain_init);
    if (warm) begin
      reg_write(4'h6, warm_kvco);
      reg_write(4'h7, warm_offset);
    end
    reg_write(4'h0, {29'd0, warm, autorelock[0], 1'b1});
    wait_state(StateRun, warm ? WarmRunLimit : 100000, taken);
    $display("note %s %s start to run in %0d cycles, band %0d, icp %0d, calibration kvco %0d offset %0d",
             case_name, warm ? "warm" : "cold", taken, band, icp, dut.u_gain.span_q,
             $signed(dut.u_band.offset_q));
  endtask

  // Mean oscillator frequency over the PpmWindow reference cycles that end at edge i, as the
  // least-squares slope of its phase at the reference edges. A plain difference of the end phases
  // reads the accumulator's pattern of a few tenths of a ps as several ppm.
  localparam int PpmWindow = 128;

  function automatic real window_hz(input int i);
    real t0, sum_t, sum_p, sum_tt, sum_tp, t, ph;
    t0 = edge_time[i % Ring];
    sum_t = 0.0;
    sum_p = 0.0;
    sum_tt = 0.0;
    sum_tp = 0.0;
    for (int k = i - PpmWindow + 1; k <= i; k++) begin
      t  = edge_time[k % Ring] - t0;
      ph = edge_phase[k % Ring] - edge_phase[i % Ring];
      sum_t  += t;
      sum_p  += ph;
      sum_tt += t * t;
      sum_tp += t * ph;
    end
    return (PpmWindow * sum_tp - sum_t * sum_p) / (PpmWindow * sum_tt - sum_t * sum_t) * 1.0e12;
  endfunction

  // Time from t_write to the end of the last window whose frequency lies more than 1 ppm from the
  // target. The first window judged ends at the write. 99 us if the last window is still outside.
  function automatic real ppm_settle_us(input real t_write, input real f_target);
    real f;
    for (int i = edges - 1; i >= PpmWindow && i > edges - Ring + PpmWindow; i--) begin
      if (edge_time[i % Ring] < t_write) return 0.0;
      f = window_hz(i);
      if ((f - f_target) ** 2 > (1.0e-6 * f_target) ** 2) begin
        if (i == edges - 1) return 99.0;
        return (edge_time[i % Ring] - t_write) * 1.0e-6;
      end
    end
    return 99.0;
  endfunction

  bit trace = 1'b0;
  task automatic trace_hop(input real t_write, input real f_target);
    real f;
    for (int i = edges - Ring + 40; i < edges; i += 8) begin
      if (edge_time[i % Ring] < t_write) continue;
      f = window_hz(i);
      $display("trace %0.3f us %0.3f ppm", (edge_time[i % Ring] - t_write) * 1.0e-6,
               (f / f_target - 1.0) * 1.0e6);
    end
  endtask

  // a hop: cycles from the write to lock, time to 1 ppm, and the band and vctrl it settles at
  task automatic hop(input real n, input string label, input int settle, input bit judge_ppm = 0);
    int  taken;
    int  nearest;
    real settled;
    real t_write, hop_us;
    channel_n = n;
    target_hz = n * FRef;
    reg_write(4'h1, channel_of(n));
    t_write = $realtime - TRef / 2.0;
    for (int i = 0; i < 4 && lock; i++) @(posedge clk);
    wait_lock(2000, taken);
    gain_at_lock = dut.gain;
    if (taken >= 0) taken += 4;
    nearest = nearest_band(target_hz);
    check({label, "_lock"}, taken >= 0 && taken <= 812,
          $sformatf("lock %0d cycles after the write (%0.2f us), limit 812", taken,
                    taken * 0.008));
    cycles(settle);
    if (judge_ppm) begin
      while ($realtime < t_write + 7.0e6) @(posedge clk);
      hop_us = ppm_settle_us(t_write, target_hz);
      if (trace) trace_hop(t_write, target_hz);
      $display("value %s hop_us %0.3f", case_name, hop_us);
      check({label, "_ppm"}, hop_us <= 6.0,
            $sformatf("1 ppm %0.3f us after the write, limit 6 us", hop_us));
    end
    settled = v1;
    check({label, "_band"}, band == nearest || (osc_hz(band, 0.6) - target_hz) ** 2
                            <= (0.5 * (osc_hz(nearest, 0.6) - osc_hz(nearest + (nearest < 63), 0.6)) + 2.0e6) ** 2,
          $sformatf("band %0d, nearest %0d, %0.2f MHz from the target", band, nearest,
                    (osc_hz(band, 0.6) - target_hz) / 1.0e6));
    check({label, "_vctrl"}, settled >= 0.36 && settled <= 0.84,
          $sformatf("settled vctrl %0.3f V", settled));
  endtask

  // ------------------------------------------------------------------------------------------
  // cases

  int recheck_count = 0;
  always @(posedge clk) if (dut.u_band.mode_q != 3'd2 && dut.u_band.mode_d == 3'd2) recheck_count++;

  // bands in use while each segment's gain is measured
  int seg_bands [3];
  always @(posedge clk) begin
    if (dut.u_gain.state_q == 3'd3) seg_bands[dut.u_gain.segment_q] = band;
  end

  task automatic case_cold();
    int          taken;
    logic [31:0] word;
    real         k_meas, k_true, n_seg, gain_now, gain_ideal, loop_gain;
    int          seg_band;
    cold_start(29.6, 1, taken, 0, 1'b1);
    check("run", taken >= 0, $sformatf("run state after %0d cycles", taken));
    check("band", band == nearest_band(target_hz),
          $sformatf("band %0d, nearest %0d", band, nearest_band(target_hz)));
    cycles(4000);
    check("lock_held", lock && !loss, $sformatf("lock %0b loss %0b", lock, loss));
    check("no_failure", !band_fail && !cal_fail,
          $sformatf("band_fail %0b cal_fail %0b", band_fail, cal_fail));
    check("vctrl", v1 >= 0.36 && v1 <= 0.84, $sformatf("settled vctrl %0.3f V", v1));
    gain_now   = dut.gain;
    gain_ideal = ideal_gain(channel_n);
    check("lms_gain", (gain_now - gain_ideal) ** 2 <= (0.02 * gain_ideal) ** 2,
          $sformatf("DTC gain %0.0f, ideal %0.1f", gain_now, gain_ideal));
    check("error", error_spread(200) < 20.0,
          $sformatf("error over 200 cycles %0.2f ps pk-pk about %0.2f ps", error_spread(200),
                    error_mean(200)));
    if (!flag_fixed)
      check("flag_servo", (flag_threshold() - error_mean(200)) ** 2 <= 25.0,
            $sformatf("flag threshold %0.1f ps, mean error %0.2f ps", flag_threshold(),
                      error_mean(200)));
    reg_read(4'h6, word);
    for (int s = 0; s < 3; s++) begin
      n_seg    = (s == 0) ? 28.8 : (s == 1) ? 29.52 : 30.24;
      seg_band = seg_bands[s];
      k_meas   = word[8*s +: 8] * 0.15625e6 / 0.6;
      k_true   = kvco_true(seg_band);
      check($sformatf("kvco_seg%0d", s), (k_meas / k_true - 1.0) ** 2 <= 0.05 ** 2,
            $sformatf("band %0d, measured %0.2f MHz/V, model %0.2f MHz/V", seg_band,
                      k_meas / 1.0e6, k_true / 1.0e6));
    end
    loop_gain = icp * kvco_true(band) / channel_n / (16.0 * 32.0e6 / 29.6);
    check("icp", (loop_gain - 1.0) ** 2 <= (0.05 + 0.5 / icp) ** 2,
          $sformatf("icp code %0d, Icp*KVCO/N at %0.3f of nominal", icp, loop_gain));
  endtask

  task automatic case_kvco();
    int  taken;
    real k_meas, k_true, loop_gain;
    channel_n = 29.6;
    target_hz = channel_n * FRef;
    rst_n = 1'b0;
    cycles(4);
    rst_n = 1'b1;
    reg_write(4'h1, channel_of(29.6));
    reg_write(4'h0, 32'd3);
    wait_state(StateHop, 100000, taken);
    cycles(20);
    check("calibrated", taken >= 0 && !cal_fail, $sformatf("hop state after %0d cycles, cal_fail %0b",
                                                          taken, cal_fail));
    for (int s = 0; s < 3; s++) begin
      k_meas = dut.u_gain.span_q[s] * 0.15625e6 / 0.6;
      k_true = kvco_true(seg_bands[s]);
      check($sformatf("kvco_seg%0d", s), (k_meas / k_true - 1.0) ** 2 <= 0.05 ** 2,
            $sformatf("band %0d, measured %0.2f MHz/V, model %0.2f MHz/V", seg_bands[s],
                      k_meas / 1.0e6, k_true / 1.0e6));
    end
    loop_gain = icp * kvco_true(seg_bands[1]) / channel_n / (16.0 * 32.0e6 / 29.6);
    check("icp", (loop_gain - 1.0) ** 2 <= (0.05 + 0.5 / icp) ** 2,
          $sformatf("icp code %0d, Icp*KVCO/N at %0.3f of nominal", icp, loop_gain));
  endtask

  task automatic case_hop();
    int          taken;
    real         gain_before, gain_after;
    logic [31:0] word;
    cold_start(28.8, 1, taken);
    check("run", taken >= 0, $sformatf("run state after %0d cycles", taken));
    cycles(3000);
    gain_before = dut.gain;
    hop(30.24, "up", 200);
    gain_after = gain_at_lock;
    check("up_gain_scaled", (gain_after - gain_before * 28.8 / 30.24) ** 2 <= 4.0,
          $sformatf("DTC gain %0.0f after the hop, %0.0f before", gain_after, gain_before));
    cycles(3000);
    hop(28.8, "down", 200);
    check("down_no_failure", !band_fail && !cal_fail && !loss,
          $sformatf("band_fail %0b cal_fail %0b loss %0b", band_fail, cal_fail, loss));

    // refused writes keep the running channel
    reg_write(4'h1, channel_of(28.7));
    cycles(4);
    reg_read(4'h1, word);
    check("refused_low", refused && word == channel_of(28.8) && lock,
          $sformatf("refused %0b, channel %0d, lock %0b", refused, word, lock));
    reg_write(4'h4, 0);
    reg_write(4'h1, channel_of(30.25));
    cycles(4);
    reg_read(4'h1, word);
    check("refused_high", refused && word == channel_of(28.8) && lock
                          && dut.u_seq.state_q == StateRun,
          $sformatf("refused %0b, channel %0d, lock %0b", refused, word, lock));
  endtask

  task automatic case_integer();
    int  taken;
    real gain_at_hop;
    cold_start(29.6, 1, taken);
    check("run", taken >= 0, $sformatf("run state after %0d cycles", taken));
    cycles(3000);
    hop(30.0, "integer", 200);
    gain_at_hop = dut.gain;
    cycles(8000);
    check("integer_gain_held", (dut.gain - gain_at_hop) ** 2 <= 4.0 && !cal_fail,
          $sformatf("DTC gain %0d after 8000 cycles, %0.0f at the hop, cal_fail %0b", dut.gain,
                    gain_at_hop, cal_fail));
    check("integer_lock_held", lock && !loss, $sformatf("lock %0b loss %0b", lock, loss));
    hop(29.6, "from_integer", 3000);
    check("from_integer_gain", (dut.gain - ideal_gain(29.6)) ** 2 <= (0.02 * ideal_gain(29.6)) ** 2,
          $sformatf("DTC gain %0d, ideal %0.1f", dut.gain, ideal_gain(29.6)));
  endtask

  // Band b nearest 3.69 GHz whose boundary with b + 1 lies in 3.60 to 3.78 GHz and is decided by
  // one of the 8-cycle races (b + 1 a multiple of 4).
  function automatic int early_boundary();
    int  best;
    real edge_hz, err;
    best = -1;
    err  = 1.0e30;
    for (int b = 3; b < 63; b += 4) begin
      edge_hz = 0.5 * (osc_hz(b, 0.6) + osc_hz(b + 1, 0.6));
      if (edge_hz > 3.6e9 + 1.0e6 && edge_hz < 3.78e9 - 1.0e6 && (edge_hz - 3.69e9) ** 2 < err) begin
        err  = (edge_hz - 3.69e9) ** 2;
        best = b;
      end
    end
    return best;
  endfunction

  // Lock time on the worst path: 3.60 to 3.78 GHz and back, and either side of a boundary that
  // an 8-cycle race decides, where the recheck race runs.
  task automatic case_hoptime();
    int  taken, b, rechecks;
    real edge_hz;
    cold_start(28.8, 1, taken);
    check("run", taken >= 0, $sformatf("run state after %0d cycles", taken));
    cycles(3000);
    hop(30.24, "up", 200, 1'b1);
    cycles(2000);
    hop(28.8, "down", 200, 1'b1);
    b       = early_boundary();
    edge_hz = 0.5 * (osc_hz(b, 0.6) + osc_hz(b + 1, 0.6));
    check("early_boundary", b >= 0, $sformatf("boundary of bands %0d and %0d at %0.2f MHz", b, b + 1,
                                              edge_hz / 1.0e6));
    for (int side = 0; side < 2; side++) begin
      cycles(2000);
      rechecks = recheck_count;
      hop((edge_hz + (side == 0 ? 0.5e6 : -0.5e6)) / FRef, side == 0 ? "above" : "below", 200, 1'b1);
      $display("note %s %0d recheck races in the hop %s the boundary", case_name,
               recheck_count - rechecks, side == 0 ? "above" : "below");
    end
  endtask

  task automatic case_boundary();
    int  taken;
    int  b;
    real edge_hz;
    cold_start(29.6, 1, taken);
    check("run", taken >= 0, $sformatf("run state after %0d cycles", taken));
    cycles(2000);
    for (int k = 0; k < 2; k++) begin
      b = (k == 0) ? early_boundary() : nearest_band(30.1 * FRef);
      edge_hz = 0.5 * (osc_hz(b, 0.6) + osc_hz(b + 1, 0.6));
      hop((edge_hz + 0.5e6) / FRef, $sformatf("edge%0d_above", k), 200);
      hop((edge_hz - 0.5e6) / FRef, $sformatf("edge%0d_below", k), 200);
    end
  endtask

  task automatic case_relock();
    int taken;
    int nearest;
    cold_start(29.6, 1, taken);
    check("run", taken >= 0, $sformatf("run state after %0d cycles", taken));
    cycles(2000);

    // the oscillator jumps 25 MHz, which the loop cannot follow within its window
    shift = shift + 25.0e6;
    retune();
    wait_state(StateClose, 3000, taken);
    check("loss_seen", loss && taken >= 0, $sformatf("loss %0b, relock search after %0d cycles",
                                                     loss, taken));
    wait_lock(3000, taken);
    nearest = nearest_band(target_hz);
    cycles(500);
    check("relocked", taken >= 0 && lock && (osc_hz(band, 0.6) - target_hz) ** 2
                      <= (0.5 * (osc_hz(nearest, 0.6) - osc_hz(nearest + (nearest < 63), 0.6)) + 2.0e6) ** 2,
          $sformatf("lock after %0d cycles, band %0d, nearest %0d", taken, band, nearest));
  endtask

  // Lock must only be declared after the true error has stayed within the window.
  task automatic case_pullin();
    int    taken, b, errors_out;
    real   f_hz;
    string label;
    cold_start(29.6, 1, taken);
    check("run", taken >= 0, $sformatf("run state after %0d cycles", taken));
    cycles(2000);
    for (int side = 0; side < 2; side++) begin
      b    = nearest_band(29.4 * FRef);
      f_hz = osc_hz(b, 0.6) + (side == 0 ? 4.0e6 : -4.0e6);
      channel_n = f_hz / FRef;
      target_hz = f_hz;
      reg_write(4'h1, channel_of(channel_n));
      for (int i = 0; i < 4 && lock; i++) @(posedge clk);
      wait_lock(3000, taken);
      errors_out = 0;
      for (int i = 1; i <= 64; i++)
        if (err_ring[(pairs - i) % Ring] >= window_lag || err_ring[(pairs - i) % Ring] <= -window_lead)
          errors_out++;
      label = side == 0 ? "pullin_below" : "pullin_above";
      check(label, taken >= 0 && errors_out == 0,
            $sformatf("lock after %0d cycles, %0d of the last 64 errors outside the window",
                      taken, errors_out));
      cycles(1000);
      check({label, "_settled"},
            lock && error_spread(200) < 20.0,
            $sformatf("lock %0b, error %0.2f ps pk-pk", lock, error_spread(200)));
    end
  endtask

  // A loop held off frequency must never report lock: 10 MHz either side, and 2 MHz and 500 kHz,
  // which stay inside the detector's window for hundreds of cycles. The hold ends before the
  // lock timeout.
  task automatic case_stuck();
    int    taken;
    int    locked;
    real   offset_hz;
    string label;
    cold_start(29.6, 1, taken);
    check("run", taken >= 0, $sformatf("run state after %0d cycles", taken));
    cycles(1000);
    for (int side = 0; side < 4; side++) begin
      // from the run state, so that no search of the side before is still under way
      wait_state(StateRun, 4000, taken);
      offset_hz = (side == 0) ? 10.0e6 : (side == 1) ? -10.0e6 : (side == 2) ? 2.0e6 : -0.5e6;
      channel_n = (side % 2 == 0) ? 29.3 : 29.9;
      target_hz = channel_n * FRef;
      reg_write(4'h1, channel_of(channel_n));
      wait_state(StateClose, 2000, taken);
      label    = $sformatf("stuck_%0.0fkhz", offset_hz / 1.0e3);
      stuck_hz = target_hz + offset_hz;
      stuck    = 1'b1;
      retune();
      locked = 0;
      for (int i = 0; i < 1800; i++) begin
        @(posedge clk);
        if (lock) locked++;
      end
      check(label, locked == 0,
            $sformatf("lock flag set in %0d of 1800 cycles with the oscillator %0.1f MHz off",
                      locked, offset_hz / 1.0e6));
      stuck = 1'b0;
      retune();
      wait_lock(4000, taken);
      check({label, "_released"}, taken >= 0,
            $sformatf("lock %0d cycles after release", taken));
      cycles(200);
    end
  endtask

  // A loop that can never lock: the lock timeout sets its status bit, the band is searched once
  // more, and no further search follows.
  task automatic case_nolock();
    int          taken, searches, locked;
    logic [31:0] word;
    cold_start(29.6, 1, taken);
    check("run", taken >= 0, $sformatf("run state after %0d cycles", taken));
    cycles(1000);
    channel_n = 29.9;
    target_hz = channel_n * FRef;
    reg_write(4'h1, channel_of(channel_n));
    wait_state(StateClose, 2000, taken);
    stuck_hz = target_hz + 10.0e6;
    stuck    = 1'b1;
    retune();
    searches = 0;
    locked   = 0;
    for (int i = 0; i < 12000; i++) begin
      @(posedge clk);
      if (dut.search) searches++;
      if (lock) locked++;
    end
    reg_read(4'h4, word);
    check("timeout_status", word[5] && dut.u_seq.timeout_q,
          $sformatf("STATUS %0h, lock timeout bit %0b", word, word[5]));
    check("one_more_search", searches == 1 && locked == 0,
          $sformatf("%0d searches and %0d cycles of lock in 12000 cycles after closure",
                    searches, locked));
    stuck = 1'b0;
    retune();
  endtask

  // A channel written during each calibration step is held and taken at the hop that ends the
  // calibration. Until then the accumulator runs on the sequencer's target.
  int write_state = -1;
  always @(posedge clk) if (dut.channel_write) write_state = dut.u_seq.state_q;

  task automatic case_calwrite();
    int  taken, wrong, written;
    real next_n [8];
    next_n = '{29.0, 29.9, 29.3, 30.1, 28.9, 29.7, 30.0, 29.45};
    channel_n = 29.6;
    target_hz = channel_n * FRef;
    rst_n = 1'b0;
    cycles(4);
    rst_n = 1'b1;
    cycles(2);
    reg_write(4'h1, channel_of(29.6));
    reg_write(4'h0, 32'd3);
    written = 0;
    wrong   = 0;
    for (int state = 1; state <= 7; state++) begin
      taken = -1;
      for (int i = 0; i < 100000; i++) begin
        @(posedge clk);
        if (!dut.racing && dut.sdm_n != dut.u_seq.target_q) wrong++;
        if (dut.u_seq.state_q == state) begin
          taken = i;
          break;
        end
      end
      channel_n = next_n[written];
      reg_write(4'h1, channel_of(channel_n));
      cycles(2);
      check($sformatf("write_in_state%0d", state), taken >= 0 && write_state == state,
            $sformatf("N %0.4f written in state %0d, reached after %0d cycles", channel_n,
                      write_state, taken));
      written++;
    end
    target_hz = channel_n * FRef;
    taken = -1;
    for (int i = 0; i < 100000; i++) begin
      @(posedge clk);
      if (!dut.racing && dut.u_seq.state_q != StateRun && dut.sdm_n != dut.u_seq.target_q) wrong++;
      if (dut.u_seq.state_q == StateRun) begin
        taken = i;
        break;
      end
    end
    check("accumulator_on_target", wrong == 0,
          $sformatf("%0d cycles with the accumulator off the sequencer's target", wrong));
    cycles(500);
    check("taken_at_run", taken >= 0 && dut.u_seq.target_q == channel_of(channel_n) && lock,
          $sformatf("run after %0d cycles on N %0.6f, last written %0.6f, lock %0b", taken,
                    n_of(dut.u_seq.target_q), channel_n, lock));
    check("band", band == nearest_band(target_hz),
          $sformatf("band %0d, nearest %0d", band, nearest_band(target_hz)));
    check("no_failure", !band_fail && !cal_fail,
          $sformatf("band_fail %0b cal_fail %0b", band_fail, cal_fail));
  endtask

  // Div edge swept 0.9 to 2.5 ns after the reference, where the DTC puts it. LMS starts from
  // the model's own gain, so that the case judges the pairing of count and code and not how
  // long LMS takes near an integer channel (case lms).
  // The DTC's delay moves in steps of at most StepPs, which the loop follows in lock, because the
  // race offset of the warm start holds for the case file's delay only.
  localparam real StepPs = 140.0;

  task automatic move_dtc(input real to);
    while ((to - t_dtc0) ** 2 > 1.0) begin
      if (to > t_dtc0 + StepPs) t_dtc0 = t_dtc0 + StepPs;
      else if (to < t_dtc0 - StepPs) t_dtc0 = t_dtc0 - StepPs;
      else t_dtc0 = to;
      cycles(300);
    end
  endtask

  task automatic case_divsweep(input real n);
    int  taken, first;
    real low, high, all_low, all_high, point;
    cold_start(n, 1, taken, int'(ideal_gain(n) + 0.5));
    check("run", taken >= 0, $sformatf("run state after %0d cycles", taken));
    cycles(4000);
    all_low  = 1.0e9;
    all_high = -1.0e9;

    // down from the case's delay to 0.9 ns, then up to 2.5 ns less the codes in use
    first = 0;
    while (first < 10 && 900.0 + (first + 1) * (1600.0 - 1.0e12 / (n * FRef)) / 10.0 <= t_dtc0) first++;
    for (int k = 0; k <= 10; k++) begin
      int step;
      step  = (k <= first) ? first - k : k;
      point = 900.0 + step * (1600.0 - 1.0e12 / (n * FRef)) / 10.0;
      move_dtc(point);
      cycles(1200);

      // Near an integer channel the residue covers its range only in about 1000 cycles.
      lag_range(1200, low, high);
      all_low  = (low < all_low) ? low : all_low;
      all_high = (high > all_high) ? high : all_high;
      lag_range(300, low, high);
      check($sformatf("sweep%0d", step), lock && error_spread(300) < 20.0,
            $sformatf("div %0.3f to %0.3f ns after ref, error %0.2f ps pk-pk, lock %0b",
                      low / 1000.0, high / 1000.0, error_spread(300), lock));
    end
    check("sweep_span", all_low <= 1000.0 && all_high >= 2400.0,
          $sformatf("div edges %0.3f to %0.3f ns after ref", all_low / 1000.0, all_high / 1000.0));
  endtask

  // LMS from the typical gain at a channel near an integer. The residue then ramps slowly and the
  // loop follows the ramp, so only its wrap tells LMS the sign of the gain error, once in 1000
  // cycles. Convergence has no time limit at a cold start, and 4 ms bounds the run.
  task automatic case_lms(input real n);
    int  taken;
    bit  started;
    real gain_ideal;
    cold_start(n, 1, taken);
    check("run", taken >= 0, $sformatf("run state after %0d cycles", taken));
    gain_ideal = ideal_gain(n);

    // LMS runs only in the run state, so a start that never got there is not waited on
    started = taken >= 0;
    taken   = -1;
    for (int i = 0; started && i < 500000; i++) begin
      @(posedge clk);
      if ((dut.gain - gain_ideal) ** 2 <= (0.02 * gain_ideal) ** 2) begin
        taken = i;
        break;
      end
    end
    check("converged", taken >= 0 && !cal_fail,
          $sformatf("DTC gain within 2%% of %0.1f after %0d cycles (%0.2f ms), from 580", gain_ideal,
                    taken, taken * 8.0e-6));
    cycles(300);
    check("error", lock && error_spread(300) < 20.0,
          $sformatf("lock %0b, error %0.2f ps pk-pk", lock, error_spread(300)));
  endtask

  // calibration that cannot succeed must end in its failure status and stay there
  task automatic settle_failure(input string label, input bit want_band, input int limit);
    int  taken;
    int  restarts;
    int  state_now;
    taken = -1;
    for (int i = 0; i < limit; i++) begin
      @(posedge clk);
      if (want_band ? band_fail : cal_fail) begin
        taken = i;
        break;
      end
    end
    check({label, "_flagged"}, taken >= 0, $sformatf("failure status after %0d cycles", taken));
    cycles(2000);
    state_now = dut.u_seq.state_q;
    restarts  = 0;
    for (int i = 0; i < 20000; i++) begin
      @(posedge clk);
      if (restart || dut.u_seq.state_q != state_now) restarts++;
    end
    check({label, "_stays"}, restarts == 0 && (want_band ? band_fail : cal_fail),
          $sformatf("state %0d held, %0d cycles with a race or a state change", state_now,
                    restarts));
  endtask

  task automatic case_failure(input string kind);
    int taken;
    if (kind == "beyond") shift = 3.62e9 - osc_hz(63, 0.3);
    channel_n = (kind == "beyond") ? 28.8 : 29.6;
    target_hz = channel_n * FRef;
    rst_n = 1'b0;
    cycles(4);
    rst_n = 1'b1;
    reg_write(4'h1, channel_of(channel_n));
    reg_write(4'h0, 32'd3);
    if (kind == "beyond") settle_failure("beyond", 1'b1, 60000);
    else if (kind == "icprange") settle_failure("icprange", 1'b0, 100000);
    else settle_failure("dtcshort", 1'b0, 100000);
  endtask


  // Warm start from the calibration that a cold start left in the registers, written back after
  // a disable, to the far end of the range: no calibration state, a short search and lock.
  task automatic case_warm();
    int          taken, cal_states, gain_start;
    logic [31:0] gain_word, kvco_word, offset_word, word;
    real         loop_gain;
    cold_start(29.6, 1, taken, 0, 1'b1);
    check("run", taken >= 0, $sformatf("run state after %0d cycles", taken));
    cycles(3000);
    reg_read(4'h3, gain_word);
    reg_read(4'h6, kvco_word);
    reg_read(4'h7, offset_word);
    reg_write(4'h0, 0);
    cycles(20);

    rst_n = 1'b0;
    cycles(4);
    rst_n = 1'b1;
    cycles(2);
    channel_n = 30.24;
    target_hz = channel_n * FRef;
    reg_write(4'h1, channel_of(channel_n));
    reg_write(4'h3, gain_word[25:16]);
    reg_write(4'h6, kvco_word);
    reg_write(4'h7, offset_word);
    reg_read(4'h6, word);
    check("kvco_written", word == kvco_word, $sformatf("KVCO reads %0h, written %0h", word,
                                                      kvco_word));
    reg_read(4'h7, word);
    check("offset_written", word == offset_word, $sformatf("OFFSET reads %0h, written %0h", word,
                                                          offset_word));
    reg_write(4'h0, 32'd7);
    cal_states = 0;
    gain_start = -1;
    taken      = -1;
    for (int i = 0; i < 2000; i++) begin
      @(posedge clk);
      if (dut.u_seq.state_q >= 4 && dut.u_seq.state_q <= 7) cal_states++;
      if (gain_start < 0 && dut.u_seq.state_q == StateHop) gain_start = dut.gain;
      if (lock) begin
        taken = i;
        break;
      end
    end
    check("warm_lock", taken >= 0 && taken <= 812 && cal_states == 0,
          $sformatf("lock %0d cycles after the enable, %0d cycles in calibration states", taken,
                    cal_states));
    check("warm_gain", gain_start == gain_word[25:16],
          $sformatf("DTC gain %0d at the start, %0d written", gain_start, gain_word[25:16]));
    cycles(200);
    check("warm_band", band == nearest_band(target_hz),
          $sformatf("band %0d, nearest %0d", band, nearest_band(target_hz)));
    check("warm_vctrl", v1 >= 0.36 && v1 <= 0.84, $sformatf("settled vctrl %0.3f V", v1));
    loop_gain = icp * kvco_true(band) / channel_n / (16.0 * 32.0e6 / 29.6);
    check("warm_icp", (loop_gain - 1.0) ** 2 <= (0.05 + 0.5 / icp) ** 2 && !cal_fail,
          $sformatf("icp code %0d, Icp*KVCO/N at %0.3f of nominal", icp, loop_gain));
  endtask

  // Known answer of the lock-time measure: reference edges with the oscillator +offset_ppm off
  // until step_us after the write at 2 us, and on frequency after it. Prints the measured time.
  task automatic case_measure();
    real offset_ppm, step_us, f_target, phase, t;
    offset_ppm = real_arg("offset_ppm", 3.0);
    step_us    = real_arg("step_us", 2.0);
    f_target   = 3.7e9;
    phase      = 0.0;
    edges      = 0;
    for (int i = 0; i < 1000; i++) begin
      t = i * TRef;
      edge_time[edges % Ring]  = t;
      edge_phase[edges % Ring] = phase;
      edges++;
      phase += f_target * 1.0e-12 * TRef * ((t < (2.0 + step_us) * 1.0e6) ? 1.0 + offset_ppm * 1.0e-6 : 1.0);
    end
    $display("value %s settle_us %0.4f", case_name, ppm_settle_us(2.0e6, f_target));
    check("measured", 1'b1, "");
  endtask

  // ------------------------------------------------------------------------------------------

  function automatic real real_arg(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  initial begin
    real n_arg;
    int  seed_state;
    f_high        = real_arg("f_high", 4.017e9);
    f_low         = real_arg("f_low", 3.383e9);
    kvco          = real_arg("kvco", 33.9e6);
    kvco_ratio    = real_arg("kvco_ratio", 1.259);
    step_ratio    = real_arg("step_ratio", 1.35);
    shift         = real_arg("shift", 0.0);
    dtc_span      = real_arg("dtc_span", 477.4);
    dtc_inl       = real_arg("dtc_inl", 2.0);
    t_dtc0        = real_arg("t_dtc0", 900.0);
    t_start       = real_arg("t_start", 250.0);
    t_divout      = real_arg("t_divout", 250.0);
    icp_unit      = real_arg("icp_unit", 25.0e-6);
    pump_mismatch = real_arg("pump_mismatch", 0.05);
    t_reset       = real_arg("t_reset", 300.0);
    r1            = real_arg("r1", 31.0e3);
    c1            = real_arg("c1", 9.5e-12);
    c2            = real_arg("c2", 0.74e-12);
    t_preset      = real_arg("t_preset", 100.0e-9);
    window_lag    = real_arg("window_lag", 1000.0);
    window_lead   = real_arg("window_lead", 1000.0);
    flag_step     = real_arg("flag_step", 1.0);
    flag_span     = real_arg("flag_span", 25.0);
    flag_fixed    = real_arg("flag_fixed", 0.0) != 0.0;
    vctrl_min     = real_arg("vctrl_min", 0.05);
    vctrl_max     = real_arg("vctrl_max", 1.15);
    n_arg         = real_arg("n", 29.6);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    trace = $test$plusargs("trace");
    if (!$value$plusargs("warm_kvco=%d", warm_kvco)) warm_kvco = -1;
    if (!$value$plusargs("warm_offset=%d", warm_offset)) warm_offset = 0;
    if (!$value$plusargs("case=%s", case_name)) case_name = "cold";

    tau_preset = t_preset / $ln(60.0);
    build_bands();
    seed_state = seed;
    void'($urandom(seed_state));
    phase_anchor = $urandom_range(0, 999999) / 1.0e6;
    $display("case %s seed %0d: bands %0.4f to %0.4f GHz at 0.6 V, KVCO %0.2f to %0.2f MHz/V",
             case_name, seed, osc_hz(63, 0.6) / 1.0e9, osc_hz(0, 0.6) / 1.0e9,
             kvco_true(63) / 1.0e6, kvco_true(0) / 1.0e6);

    if (case_name == "cold") case_cold();
    else if (case_name == "kvco") case_kvco();
    else if (case_name == "hop") case_hop();
    else if (case_name == "warm") case_warm();
    else if (case_name == "nolock") case_nolock();
    else if (case_name == "calwrite") case_calwrite();
    else if (case_name == "integer") case_integer();
    else if (case_name == "boundary") case_boundary();
    else if (case_name == "hoptime") case_hoptime();
    else if (case_name == "measure") case_measure();
    else if (case_name == "relock") case_relock();
    else if (case_name == "pullin") case_pullin();
    else if (case_name == "stuck") case_stuck();
    else if (case_name == "divsweep") case_divsweep(n_arg);
    else if (case_name == "lms") case_lms(n_arg);
    else if (case_name == "beyond" || case_name == "icprange" || case_name == "dtcshort")
      case_failure(case_name);
    else check("known_case", 1'b0, case_name);

    $display("done %s: %0d checks, %0d failed", case_name, checks, failures);
    $finish;
  end

endmodule
