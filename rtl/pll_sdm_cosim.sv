// pll_sdm for ngspice d_cosim (Icarus). Build it with logic/build_cosim.sh (DIV_LATENCY=n sets
// DivLatency, default 0 for the divider in cells/divider.spice), then in the deck:
//
//   .model sdm_cosim d_cosim simulation="ivlng" delay=300p
//   + sim_args=["<build>/pll_sdm_cosim.vvp" "+frac=10066330" "+nint=1" "+gain=675"]
//   .model sdm_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
//   .model sdm_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
//   asdm_in [ref div rst_n] [ref_d div_d rst_n_d] sdm_in
//   asdm [ref_d div_d rst_n_d] [p1_d p0_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] sdm_cosim
//   asdm_out [p1_d p0_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
//   + [p1 p0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] sdm_out
//
// d_cosim takes the inputs and then the outputs in port order, each vector MSB first. The
// delay of 300p stands for the kit flip-flop's clock-to-Q at typical (0.25 to 0.33 ns).
// frac (0 to 2^24-1), nint (0 to 2) and gain (0 to 1023) are plusargs, so a bench changes
// them without a rebuild. A missing one falls back to N = 29.6 and gain 675, and the values
// in use are printed at start. A hop to a second setting is optional ("+hop_ps=2000000"
// "+frac_hop=4026532" "+nint_hop=2" "+gain_hop=661"). The hop lands as a register write on
// that instant would, after any edge there has sampled, and the accumulator takes it on the next
// rising reference edge, so its first carry and code go out on the falling edge after that.
// rst_n is released near a rising reference edge, as the register port's reset would be.

`timescale 1ps/1ps

module pll_sdm_cosim #(
  parameter int unsigned DivLatency = 0
) (
  input  logic       clk_i,
  input  logic       div_i,
  input  logic       rst_ni,
  output logic [1:0] p_o,
  output logic [9:0] code_o
);

  logic [23:0] frac;
  logic [1:0]  nint;
  logic [9:0]  gain;

  integer frac_arg, nint_arg, gain_arg;
  integer frac_hop, nint_hop, gain_hop;
  longint hop_ps;
  logic   por;
  logic   rst_n;

  // d_cosim sets the inputs before time zero without an event, so a reset held low from the
  // start would never reach the asynchronous reset. We hold rst_n high for the first
  // picosecond to give it a falling edge.
  initial begin
    por = 1'b1;
    #1 por = 1'b0;
  end

  assign rst_n = por | rst_ni;

  initial begin
    if (!$value$plusargs("frac=%d", frac_arg)) frac_arg = 10066330;
    if (!$value$plusargs("nint=%d", nint_arg)) nint_arg = 1;
    if (!$value$plusargs("gain=%d", gain_arg)) gain_arg = 675;
    frac = frac_arg[23:0];
    nint = nint_arg[1:0];
    gain = gain_arg[9:0];
    $display("pll_sdm_cosim: frac %0d nint %0d gain %0d", frac, nint, gain);

    if ($value$plusargs("hop_ps=%d", hop_ps)) begin
      if (!$value$plusargs("frac_hop=%d", frac_hop)) frac_hop = frac_arg;
      if (!$value$plusargs("nint_hop=%d", nint_hop)) nint_hop = nint_arg;
      if (!$value$plusargs("gain_hop=%d", gain_hop)) gain_hop = gain_arg;
      #(hop_ps);
      frac <= frac_hop[23:0];
      nint <= nint_hop[1:0];
      gain <= gain_hop[9:0];
      $display("pll_sdm_cosim: hop at %0d ps to frac %0d nint %0d gain %0d",
               hop_ps, frac_hop[23:0], nint_hop[1:0], gain_hop[9:0]);
    end
  end

  pll_sdm #(
    .DivLatency (DivLatency)
  ) u_sdm (
    .clk_i,
    .rst_ni (rst_n),
    .div_i,
    .restart_i (1'b0),
    .frac_i (frac),
    .nint_i (nint),
    .gain_i (gain),
    .p_o,
    .code_o,
    .residue_o (),
    .step_o    ()
  );

endmodule
