// First-order accumulator for the fractional divider and the DTC code that cancels its phase
// error. The divider counts 28 + nint + carry (p_o), and the code delays the reference so that
// refd meets each div edge. Over k periods the divider counts k*(28 + nint) plus the carries, so
// its k-th edge leads a uniform grid by the residue a_k times one oscillator period. We therefore
// delay the reference by gain*(1 - a_k) codes, which keeps the code positive and adds the same
// one period to every edge.
//
// The adder and the gain multiply run from rising edge to rising edge, so neither has only half
// a period. Their results are launched to the divider and the DTC on the falling edge, one
// register later and without logic between. The rising-edge stage holds the accumulator one step
// ahead of the falling-edge outputs, which makes a change of frac, nint or gain take effect one
// reference cycle later than a restart, which is not delayed.

module pll_sdm #(
  // A modulus launched at div edge k sets divided period k + DivLatency
  parameter int unsigned DivLatency = 0,
  parameter logic [9:0]  CodeReset  = 10'd512
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        div_i,
  input  logic        restart_i,
  input  logic [23:0] frac_i,
  input  logic [1:0]  nint_i,
  input  logic [9:0]  gain_i,
  output logic [1:0]  p_o,
  output logic [9:0]  code_o,
  output logic        residue_o,
  output logic        step_o
);

  localparam int unsigned ResidueBits = 12;
  localparam int unsigned CodeStages  = DivLatency + 1;
  localparam logic [23:0] AccStart    = 24'h800000;

  // rising-edge stage
  logic [23:0]             base, sum;
  logic [23:0]             acc_d, acc_q;
  logic                    sum_carry, carry_d, carry_q;
  logic                    fresh;
  logic                    start_clk;
  logic [ResidueBits-1:0]  start_residue_q;
  logic [9:0]              half_gain;
  logic [1:0]              modulus_d, modulus_r;
  logic [ResidueBits-1:0]  residue;
  logic [ResidueBits:0]    complement;
  logic [ResidueBits+9:0]  product;
  logic [9:0]              code_d, code_r;
  logic                    residue_r;
  logic                    step_d, step_r;
  logic                    restart_seen;
  logic                    valid_q;

  // falling-edge stage
  logic                    started_q;
  logic [1:0]              modulus_n, modulus_q;
  logic [9:0]              code_n;
  logic                    residue_n, step_n;
  logic [9:0]              code_q [CodeStages];
  logic                    residue_q [CodeStages];
  logic                    step_q [CodeStages];
  logic                    restart_q;
  logic [1:0]              start_modulus_q;

  // divider stage
  logic [1:0]              p_q;
  logic                    first_q;
  logic                    first_set_n;

  // Accumulator value whose code goes out on the next falling edge. restart_i as seen on this
  // rising edge is the one the falling-edge stage saw half a cycle ago. The first rising edge
  // after reset starts from AccStart + frac (frac with its top bit inverted) when a falling edge
  // came first and already sent the step from AccStart, else from AccStart itself (fresh). The
  // choice is made after the adder and the multiply, so that started_q, launched on the falling
  // edge, reaches no arithmetic, and the multiply takes the first residue from start_residue_q,
  // loaded while the stage waits, so that frac does not reach it either.
  assign restart_seen = restart_i;
  assign fresh        = !restart_seen && !valid_q && !started_q;

  always_comb begin
    base = acc_q;
    if (restart_seen) base = AccStart;
    else if (!valid_q) base = frac_i ^ AccStart;
  end

  assign residue = restart_seen ? AccStart[23 -: ResidueBits]
                 : !valid_q     ? start_residue_q
                 : acc_q[23 -: ResidueBits];

  // accumulator step
  assign {sum_carry, sum} = {1'b0, base} + {1'b0, frac_i};
  assign acc_d            = fresh ? (frac_i ^ AccStart) : sum;
  assign carry_d          = fresh ? frac_i[23] : sum_carry;
  assign modulus_d        = (nint_i == 2'd3) ? 2'd3 : nint_i + {1'b0, carry_d};

  // DTC code for the residue, rounded. From AccStart it is gain / 2.
  assign complement = (ResidueBits + 1)'(1 << ResidueBits) - {1'b0, residue};
  assign product    = (ResidueBits + 10)'(gain_i) * (ResidueBits + 10)'(complement)
                    + (ResidueBits + 10)'(1 << (ResidueBits - 1));
  assign half_gain  = 10'((11'(gain_i) + 11'd1) >> 1);
  assign code_d     = fresh ? half_gain : 10'(product >> ResidueBits);

  // first residue, on a clock that runs only until the stage is valid
  sg13g2_lgcp_1 u_start_gate (
    .GCLK (start_clk),
    .CLK  (clk_i),
    .GATE (!valid_q)
  );

  always_ff @(posedge start_clk) begin
    start_residue_q <= (frac_i ^ AccStart) >> (24 - ResidueBits);
  end

  // A residue that moved by an eighth or more since the last code. Near an integer channel the
  // residue ramps slowly and only its wrap changes the code by much, so LMS learns from these.
  assign step_d = valid_q && !restart_seen
               && (carry_q ? (frac_i[23:21] != 3'b111) : (frac_i[23:21] != 3'b000));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q     <= AccStart;
      carry_q   <= 1'b0;
      modulus_r <= 2'd0;
      code_r    <= CodeReset;
      residue_r <= 1'b0;
      step_r    <= 1'b0;
      valid_q   <= 1'b0;
    end else begin
      acc_q     <= acc_d;
      carry_q   <= carry_d;
      modulus_r <= modulus_d;
      code_r    <= code_d;
      residue_r <= fresh || residue[ResidueBits-1];
      step_r    <= step_d;
      valid_q   <= 1'b1;
    end
  end

  // Until the rising-edge stage has run once after reset, the falling edge sends the first
  // step from AccStart itself: a carry when frac is half or more, and a code of gain / 2.
  assign modulus_n = valid_q ? modulus_r
                   : (nint_i == 2'd3) ? 2'd3 : nint_i + {1'b0, frac_i[23]};
  assign code_n    = valid_q ? code_r : half_gain;
  assign residue_n = valid_q ? residue_r : 1'b1;
  assign step_n    = valid_q && step_r;

  // Modulus and code launch on the falling reference edge, so neither moves while a reference
  // edge crosses the DTC or while the divider samples its modulus near the rising edge.
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      started_q <= 1'b0;
      modulus_q <= 2'd0;
    end else begin
      started_q <= 1'b1;
      modulus_q <= modulus_n;
    end
  end

  // Race restart. While restart_i is high the divider is stopped and the accumulator holds its
  // reset value. The divider starts again on the rising reference edge after restart_i falls,
  // and that start stands for a div edge, so its first period takes the modulus of the first
  // accumulator step, kept in start_modulus_q until the first real div edge.
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      restart_q       <= 1'b0;
      start_modulus_q <= 2'd0;
    end else begin
      restart_q <= restart_i;
      if (restart_q && !restart_i) start_modulus_q <= modulus_n;
    end
  end

  // The code waits 1 + DivLatency cycles, until the reference edge that closes the count
  // it corrects.
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int i = 0; i < CodeStages; i++) begin
        code_q[i]    <= CodeReset;
        residue_q[i] <= 1'b0;
        step_q[i]    <= 1'b0;
      end
    end else begin
      code_q[0]    <= code_n;
      residue_q[0] <= residue_n;
      step_q[0]    <= step_n;
      for (int i = 1; i < CodeStages; i++) begin
        code_q[i]    <= code_q[i-1];
        residue_q[i] <= residue_q[i-1];
        step_q[i]    <= step_q[i-1];
      end
    end
  end

  // Modulus retimed by div. In lock div rises 0.9 to 2.5 ns after the rising reference edge,
  // at least 1.5 ns from any change of modulus_q, so no synchroniser is needed.
  always_ff @(posedge div_i or negedge rst_ni) begin
    if (!rst_ni) begin
      p_q <= 2'd0;
    end else begin
      p_q <= modulus_q;
    end
  end

  // restart_i comes straight from a flop and falls while div is stopped, so it can set first_q
  // asynchronously without a recovery hazard
  assign first_set_n = rst_ni & ~restart_i;

  always_ff @(posedge div_i or negedge first_set_n) begin
    if (!first_set_n) begin
      first_q <= 1'b1;
    end else begin
      first_q <= 1'b0;
    end
  end

  assign p_o       = first_q ? start_modulus_q : p_q;
  assign code_o    = code_q[CodeStages-1];
  assign residue_o = residue_q[CodeStages-1];
  assign step_o    = step_q[CodeStages-1];

endmodule
