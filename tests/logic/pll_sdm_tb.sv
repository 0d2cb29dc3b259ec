// Count and code pairing of pll_sdm against a behavioural divider

`timescale 1ps/1fs

module pll_sdm_tb;

  parameter int unsigned DivLatency = 0;

  localparam real TRef    = 8000.0;
  localparam int  Periods = 2200;
  localparam int  WarmUp  = DivLatency + 6;

  logic        clk = 1'b1;
  logic        rst_n = 1'b1;
  logic        div = 1'b0;
  logic [23:0] frac = '0;
  logic [1:0]  nint = '0;
  logic [9:0]  gain = 10'd675;
  logic [1:0]  p;
  logic [9:0]  code;

  pll_sdm #(.DivLatency(DivLatency)) dut (
    .clk_i  (clk),
    .rst_ni (rst_n),
    .div_i  (div),
    .restart_i (1'b0),
    .frac_i (frac),
    .nint_i (nint),
    .gain_i (gain),
    .p_o    (p),
    .code_o (code),
    .residue_o (),
    .step_o ()
  );

  always #(TRef / 2) clk = ~clk;

  // reference accumulator, one entry per falling edge after reset
  int     ref_count [$];
  int     ref_code [$];
  longint ref_acc;

  always @(negedge clk or negedge rst_n) begin
    longint sum;
    int     top;
    if (!rst_n) begin
      ref_acc = 64'd8388608;
      ref_count.delete();
      ref_code.delete();
    end else begin
      sum     = ref_acc + frac;
      ref_acc = sum % 16777216;
      top     = ref_acc / 4096;
      ref_count.push_back(28 + nint + sum / 16777216);
      ref_code.push_back($rtoi($floor(gain * (4096 - top) / 4096.0 + 0.5)));
    end
  end

  // code seen by the DTC at each rising edge, and its stability around the edge
  localparam int Ring = 4096;
  int  code_at_ref [Ring];
  real code_changed;
  int  unstable;

  always @(code) code_changed = $realtime;

  always @(posedge clk) begin
    int  m;
    real edge_time;
    m = $rtoi($realtime / TRef + 0.5);
    code_at_ref[m % Ring] = code;
    edge_time = $realtime;
    #1500;
    if (code_changed > edge_time - 1500.0) unstable++;
  end

  int passed = 0;
  int failed = 0;

  // one case: returns the residual spread and the lag range
  task automatic run_case(input int nint_value, input int frac_value, input int gain_value,
                          input real delta, output int errors, output real spread,
                          output real lag_min, output real lag_max);
    real    tvco, t_start, shift, lag, residual, res_min, res_max;
    real    div_time [$];
    int     captured [$];
    int     count [$];
    int     modulus [$];
    longint total;
    int     m, j, seen, expected_count, expected_code;

    // reset and settings
    rst_n = 1'b0;
    nint  = nint_value;
    frac  = frac_value;
    gain  = gain_value;
    repeat (3) @(posedge clk);
    #1000 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    unstable = 0;

    tvco    = TRef / (28.0 + nint_value + frac_value / 16777216.0);
    t_start = $realtime + delta;
    shift   = 0.0;
    total   = 0;
    errors  = 0;
    res_min = 1.0e9;
    res_max = -1.0e9;
    lag_min = 1.0e9;
    lag_max = -1.0e9;
    repeat (DivLatency) modulus.push_back(nint_value);

    for (int k = 0; k < Periods; k++) begin
      #(t_start + total * tvco + shift - $realtime);
      div = 1'b1;
      div_time.push_back($realtime);
      captured.push_back(ref_count.size() - 1);
      m   = $rtoi($realtime / TRef + 0.5);
      lag = $realtime - m * TRef;

      // Before lock div can lead or meet its reference edge. The code is then the one that edge
      // will see, since it only moves on falling edges.
      seen = (lag <= 0.0) ? code : code_at_ref[m % Ring];

      // period k-1 has just closed on reference edge m
      j = k - 1 - DivLatency;
      if (j >= 0 && captured[j] >= 0) begin
        expected_count = ref_count[captured[j]];
        expected_code  = ref_code[captured[j]];
        if (count[k-1] != expected_count || seen != expected_code) begin
          if (errors < 3)
            $display("  period %0d: count %0d code %0d, expected %0d and %0d",
                     k - 1, count[k-1], seen, expected_count, expected_code);
          errors++;
        end
      end

      // Once the edges settle we move the oscillator phase so that div meets refd
      // delta after the reference, as the loop would.
      residual = lag - tvco * seen / gain_value;
      if (k == WarmUp) shift = delta - residual;
      if (k > WarmUp) begin
        res_min = (residual < res_min) ? residual : res_min;
        res_max = (residual > res_max) ? residual : res_max;
        lag_min = (lag < lag_min) ? lag : lag_min;
        lag_max = (lag > lag_max) ? lag : lag_max;
      end

      // divider takes the modulus launched DivLatency edges ago
      #1000;
      modulus.push_back(p);
      count.push_back(28 + modulus.pop_front());
      total += count[k];
      #1000 div = 1'b0;
    end

    spread = res_max - res_min;
    if (spread > tvco / gain_value + 0.1) errors++;
    if (unstable != 0) begin
      $display("  code changed within 1.5 ns of %0d reference edges", unstable);
      errors++;
    end
  endtask

  task automatic sweep(input int nint_value, input int frac_value, input int gain_value,
                       input real delta_first, input real delta_last, input real delta_step);
    int  errors, case_failed;
    real spread, lag_min, lag_max, worst_spread, all_min, all_max, navg;

    case_failed  = 0;
    worst_spread = 0.0;
    all_min      = 1.0e9;
    all_max      = -1.0e9;
    for (real delta = delta_first; delta <= delta_last + 0.5; delta += delta_step) begin
      run_case(nint_value, frac_value, gain_value, delta, errors, spread, lag_min, lag_max);
      if (errors == 0) passed++;
      else begin
        failed++;
        case_failed++;
        $display("  FAIL at delta %0.0f ps", delta);
      end
      worst_spread = (spread > worst_spread) ? spread : worst_spread;
      all_min      = (lag_min < all_min) ? lag_min : all_min;
      all_max      = (lag_max > all_max) ? lag_max : all_max;
    end
    navg = 28.0 + nint_value + frac_value / 16777216.0;
    $display("N %0.6f gain %0d: div %0.3f to %0.3f ns after ref, residual spread %0.3f ps (LSB %0.3f ps), %0d failed",
             navg, gain_value, all_min / 1000.0, all_max / 1000.0, worst_spread,
             TRef / navg / gain_value, case_failed);
  endtask

  initial begin
    $display("pll_sdm pairing, DivLatency %0d", DivLatency);

    // div swept 0 to 2.5 ns after ref, where the DTC and divider put it in lock (0.9 to 2.5 ns)
    sweep(1, 10066330, 675, 0.0, 2500.0, 50.0);  // 29.6
    sweep(1, 16777, 675, 0.0, 2500.0, 50.0);     // 29.001
    sweep(1, 16760446, 675, 0.0, 2500.0, 50.0);  // 29.999

    // ends of the range and of the code
    sweep(0, 13421773, 675, 0.0, 2500.0, 250.0); // 28.8
    sweep(2, 4026532, 675, 0.0, 2500.0, 250.0);  // 30.24
    sweep(2, 16760446, 675, 0.0, 2500.0, 250.0); // 30.999
    sweep(1, 0, 675, 300.0, 300.0, 1.0);         // 29
    sweep(1, 10066330, 1023, 300.0, 300.0, 1.0);
    sweep(1, 10066330, 300, 300.0, 300.0, 1.0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
