// pll_logic for ngspice d_cosim (Icarus). Build it with logic/build_cosim.sh, then in the deck:
//
//   .model logic_cosim d_cosim simulation="ivlng" delay=300p
//   + sim_args=["<build>/pll_logic_cosim.vvp" "+channel=496607642" "+autorelock=1"]
//   alogic [ref div early inwin rst_n]
//   + [p1 p0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 restart b5 b4 b3 b2 b1 b0 i4 i3 i2 i1 i0
//   +  preset v1 v0 lock band_fail cal_fail d5 d4 d3 d2 d1 d0 loss refused] logic_cosim
//
// with adc_bridge and dac_bridge on either side as in pll_sdm_cosim. The outputs are split in
// two vectors because ngspice's Icarus interface drops a port wider than 32 bits: out_o for the
// loop and aux_o for the detector's sampler delay and the sticky status. The register port is driven
// from plusargs, each value written once after reset: channel (N in units of 2^-24, refused
// outside 28.8 to 30.24), half_step, gain (initial DTC gain), autorelock, then the enable.
// "+warm=1" with "+kvco_word=K" (three span bytes, 3.60 GHz segment in the low byte) and
// "+offset=F" (signed race offset) writes both before the enable and skips the calibration.
// Hops are optional: "+hop_ps=T" "+channel_hop=N" and "+hop2_ps=T" "+channel2_hop=N" write a
// new channel on the first rising reference edge after T. vpre is 0 for 0.6 V, 1 for 0.3 V and
// 2 for 0.9 V. The values in use and each write are printed.

`timescale 1ps/1ps

module pll_logic_cosim (
  input  logic [4:0]  in_i,
  output logic [29:0] out_o,
  output logic [7:0]  aux_o
);

  logic        clk, div, early, inwin, rst_n;
  logic        por;
  logic        we;
  logic [3:0]  addr;
  logic [31:0] wdata;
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

  assign clk   = in_i[4];
  assign div   = in_i[3];
  assign early = in_i[2];
  assign inwin = in_i[1];

  // d_cosim sets the inputs before time zero without an event, so a reset held low from the
  // start would never reach the asynchronous reset. rst_n is held high for the first picosecond.
  initial begin
    por = 1'b1;
    #1 por = 1'b0;
  end

  assign rst_n = por | in_i[0];

  // register writes from plusargs
  integer channel_arg, half_step_arg, gain_arg, autorelock_arg;
  integer warm_arg, kvco_arg, offset_arg;
  integer channel_hop, channel2_hop;
  longint hop_ps, hop2_ps;

  task automatic write(input logic [3:0] address, input logic [31:0] data);
    @(negedge clk);
    we    = 1'b1;
    addr  = address;
    wdata = data;
    @(negedge clk);
    we    = 1'b0;
    $display("pll_logic_cosim: write %0h = %0d at %0t", address, data, $time);
  endtask

  initial begin
    we    = 1'b0;
    addr  = '0;
    wdata = '0;
    if (!$value$plusargs("channel=%d", channel_arg)) channel_arg = 496607642;
    if (!$value$plusargs("half_step=%d", half_step_arg)) half_step_arg = 637534;
    if (!$value$plusargs("gain=%d", gain_arg)) gain_arg = 580;
    if (!$value$plusargs("autorelock=%d", autorelock_arg)) autorelock_arg = 1;
    if (!$value$plusargs("warm=%d", warm_arg)) warm_arg = 0;
    if (!$value$plusargs("kvco_word=%d", kvco_arg)) kvco_arg = 0;
    if (!$value$plusargs("offset=%d", offset_arg)) offset_arg = 0;
    $display("pll_logic_cosim: channel %0d half_step %0d gain %0d autorelock %0d",
             channel_arg, half_step_arg, gain_arg, autorelock_arg);
    if (warm_arg != 0)
      $display("pll_logic_cosim: warm start, kvco %0d offset %0d", kvco_arg, offset_arg);

    #2;
    wait (rst_n === 1'b1);
    write(4'h1, channel_arg);
    write(4'h2, half_step_arg);
    write(4'h3, gain_arg);
    if (warm_arg != 0) begin
      write(4'h6, kvco_arg);
      write(4'h7, offset_arg);
    end
    write(4'h0, {29'd0, warm_arg != 0, autorelock_arg[0], 1'b1});

    if ($value$plusargs("hop_ps=%d", hop_ps)) begin
      if (!$value$plusargs("channel_hop=%d", channel_hop)) channel_hop = channel_arg;
      if (hop_ps > $time) #(hop_ps - $time);
      write(4'h1, channel_hop);
      if ($value$plusargs("hop2_ps=%d", hop2_ps)) begin
        if (!$value$plusargs("channel2_hop=%d", channel2_hop)) channel2_hop = channel_arg;
        if (hop2_ps > $time) #(hop2_ps - $time);
        write(4'h1, channel2_hop);
      end
    end
  end

  pll_logic u_logic (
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

  assign out_o = {p, code, restart, band, icp, preset, vpre, lock, band_fail, cal_fail};
  assign aux_o = {flag_delay, loss, refused};

endmodule
