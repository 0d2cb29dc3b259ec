// First-order accumulator for the fractional divider and the DTC code that cancels its phase
// error. The divider counts 28 + nint + carry (p_o), and the code delays the reference so that
// refd meets each div edge. Over k periods the divider counts k*(28 + nint) plus the carries, so
// its k-th edge leads a uniform grid by the residue a_k times one oscillator period. We therefore
// delay the reference by gain*(1 - a_k) codes, which keeps the code positive and adds the same
// one period to every edge.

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
  output logic        residue_o
);

  localparam int unsigned ResidueBits = 12;
  localparam int unsigned CodeStages  = DivLatency + 1;

  logic [23:0]             acc_d, acc_q;
  logic                    carry;
  logic [1:0]              modulus_d, modulus_q;
  logic [ResidueBits-1:0]  residue;
  logic [ResidueBits:0]    complement;
  logic [ResidueBits+9:0]  product;
  logic [9:0]              code_d;
  logic [9:0]              code_q [CodeStages];
  logic                    residue_q [CodeStages];
  logic [1:0]              p_q;
  logic                    restart_q;
  logic [1:0]              start_modulus_q;
  logic                    first_q;
  logic                    first_set_n;

  // accumulator step
  assign {carry, acc_d} = {1'b0, acc_q} + {1'b0, frac_i};
  assign modulus_d      = (nint_i == 2'd3) ? 2'd3 : nint_i + {1'b0, carry};

  // DTC code for the residue in acc_q, rounded
  assign residue    = acc_q[23 -: ResidueBits];
  assign complement = (ResidueBits + 1)'(1 << ResidueBits) - {1'b0, residue};
  assign product    = (ResidueBits + 10)'(gain_i) * (ResidueBits + 10)'(complement)
                    + (ResidueBits + 10)'(1 << (ResidueBits - 1));
  assign code_d     = 10'(product >> ResidueBits);

  // Both registers launch on the falling reference edge, so neither moves while a reference
  // edge crosses the DTC or while the divider samples its modulus near the rising edge.
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q     <= 24'h800000;  // first code is gain / 2
      modulus_q <= 2'd0;
    end else if (restart_i) begin
      acc_q     <= 24'h800000;
      modulus_q <= modulus_d;
    end else begin
      acc_q     <= acc_d;
      modulus_q <= modulus_d;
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
      if (restart_q && !restart_i) start_modulus_q <= modulus_d;
    end
  end

  // The code waits 1 + DivLatency cycles, until the reference edge that closes the count
  // it corrects.
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int i = 0; i < CodeStages; i++) begin
        code_q[i]    <= CodeReset;
        residue_q[i] <= 1'b0;
      end
    end else begin
      code_q[0]    <= code_d;
      residue_q[0] <= residue[ResidueBits-1];
      for (int i = 1; i < CodeStages; i++) begin
        code_q[i]    <= code_q[i-1];
        residue_q[i] <= residue_q[i-1];
      end
    end
  end

  // Modulus retimed by div. In lock div rises 0 to 1 ns after the rising reference edge,
  // half a cycle from any change of modulus_q, so no synchroniser is needed.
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

endmodule
