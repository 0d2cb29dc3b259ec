// Lock detector and early-flag servo. Lock is declared after LockCycles reference cycles in a row
// with the detector's in-window flag set and the early flag changing sign at least once in every
// QuietCycles of them, and lost when the in-window flag stays clear for SlipCycles cycles. The
// early flag's sampler delay is servoed towards the mean error while the loop is closed, so the
// flag keeps changing sign in lock, whereas a loop off frequency ramps its error past the servo.
// The ramp the servo can follow, 2^-DelayFrac sampler steps a cycle, sets the largest frequency
// error that can show lock.

module pll_lock #(
  parameter int unsigned LockCycles  = 64,
  parameter int unsigned SlipCycles  = 2,
  parameter int unsigned QuietCycles = 16,
  parameter int unsigned DelayFrac   = 2
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       clear_i,
  input  logic       enable_i,
  input  logic       inwin_i,
  input  logic       early_i,
  output logic       lock_o,
  output logic       slip_o,
  output logic [5:0] flag_delay_o
);

  localparam int unsigned DelayBits = 6 + DelayFrac;

  logic [6:0]           count_d, count_q;
  logic [4:0]           quiet_d, quiet_q;
  logic [1:0]           miss_d, miss_q;
  logic                 lock_d, lock_q;
  logic                 slip_d, slip_q;
  logic                 last_d, last_q;
  logic [DelayBits-1:0] delay_d, delay_q;
  logic                 toggled;

  assign toggled = early_i != last_q;

  always_comb begin
    count_d = count_q;
    quiet_d = quiet_q;
    miss_d  = miss_q;
    lock_d  = lock_q;
    slip_d  = 1'b0;
    last_d  = early_i;
    delay_d = delay_q;

    // sampler delay servo
    if (clear_i) begin
      delay_d = DelayBits'(32) << DelayFrac;
    end else if (enable_i && inwin_i) begin
      if (early_i) begin
        if (delay_q != '0) delay_d = delay_q - DelayBits'(1);
      end else begin
        if (delay_q != '1) delay_d = delay_q + DelayBits'(1);
      end
    end

    if (!enable_i) begin
      count_d = '0;
      quiet_d = '0;
      miss_d  = '0;
      lock_d  = 1'b0;
    end else if (!lock_q) begin
      quiet_d = toggled ? '0 : quiet_q + 5'd1;
      if (!inwin_i || (!toggled && quiet_q == 5'(QuietCycles - 1))) begin
        count_d = '0;
        quiet_d = '0;
      end else begin
        count_d = count_q + 7'd1;
        if (count_q == 7'(LockCycles - 1)) begin
          lock_d  = 1'b1;
          count_d = '0;
          miss_d  = '0;
        end
      end
    end else begin
      miss_d = inwin_i ? '0 : miss_q + 2'd1;
      if (!inwin_i && miss_q == 2'(SlipCycles - 1)) begin
        lock_d = 1'b0;
        slip_d = 1'b1;
        miss_d = '0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= '0;
      quiet_q <= '0;
      miss_q  <= '0;
      lock_q  <= 1'b0;
      slip_q  <= 1'b0;
      last_q  <= 1'b0;
      delay_q <= DelayBits'(32) << DelayFrac;
    end else begin
      count_q <= count_d;
      quiet_q <= quiet_d;
      miss_q  <= miss_d;
      lock_q  <= lock_d;
      slip_q  <= slip_d;
      last_q  <= last_d;
      delay_q <= delay_d;
    end
  end

  assign lock_o       = lock_q;
  assign slip_o       = slip_q;
  assign flag_delay_o = delay_q[DelayBits-1 -: 6];

endmodule
