// Lock detector. Lock is declared after LockCycles reference cycles in a row with the detector's
// in-window flag set, and lost when the flag stays clear for SlipCycles cycles, which a cycle slip
// always causes. The flag is two-sided in the detector, so a div edge that leads is judged too.

module pll_lock #(
  parameter int unsigned LockCycles = 64,
  parameter int unsigned SlipCycles = 2
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic enable_i,
  input  logic inwin_i,
  output logic lock_o,
  output logic slip_o
);

  logic [6:0] count_d, count_q;
  logic [1:0] miss_d, miss_q;
  logic       lock_d, lock_q;
  logic       slip_d, slip_q;

  always_comb begin
    count_d = count_q;
    miss_d  = miss_q;
    lock_d  = lock_q;
    slip_d  = 1'b0;

    if (!enable_i) begin
      count_d = '0;
      miss_d  = '0;
      lock_d  = 1'b0;
    end else if (!lock_q) begin
      count_d = inwin_i ? count_q + 7'd1 : '0;
      if (inwin_i && count_q == 7'(LockCycles - 1)) begin
        lock_d  = 1'b1;
        count_d = '0;
        miss_d  = '0;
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
      miss_q  <= '0;
      lock_q  <= 1'b0;
      slip_q  <= 1'b0;
    end else begin
      count_q <= count_d;
      miss_q  <= miss_d;
      lock_q  <= lock_d;
      slip_q  <= slip_d;
    end
  end

  assign lock_o = lock_q;
  assign slip_o = slip_q;

endmodule
