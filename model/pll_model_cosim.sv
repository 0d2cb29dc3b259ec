// pll_logic with the model's divider count and a list of channel writes, for ngspice d_cosim.
// The oscillator's phase is analog. The divider's count lives here as the cycle target that the
// phase must reach for the next div edge, raised by each period's modulus when the divider takes
// p, tsample after div. While the logic holds the divider in restart, track asks the deck to hold
// the phase's offset, which it keeps from the rising reference edge after restart falls; that
// edge counts as a div edge, as in pll_sdm. hold keeps refd from the detector through the
// restart and that start edge, so that div edge k pairs with reference edge k + 1.

`timescale 1ps/1ps

module pll_model_cosim (
  input  logic [4:0]  in_i,
  output logic [26:0] loop_o,
  output logic [25:0] count_o,
  output logic [3:0]  status_o
);

  logic        clk, div, early, inwin, rst_n, por;
  logic        we;
  logic [3:0]  addr;
  logic [31:0] wdata, rdata;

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

  // d_cosim sets the inputs before time zero without an event, so reset is released by a
  // power-on pulse as well as by rst_n
  initial begin
    por = 1'b1;
    #1 por = 1'b0;
  end
  assign rst_n = por | in_i[0];

  // divider count
  integer     tsample_ps;
  logic       track, hold;
  logic [23:0] target;
  logic       restart_seen;

  // The deck holds the offset 28 cycles and the divider's delay ahead at a restart, so the
  // first period there adds only what its modulus has above 28.
  task automatic take_modulus(input integer held);
    #(tsample_ps);
    target = target + 24'(28 + 2 * p[1] + p[0] - held);
  endtask

  initial begin
    if (!$value$plusargs("tsample_ps=%d", tsample_ps)) tsample_ps = 2400;
    track        = 1'b1;
    hold         = 1'b1;
    target       = '0;
    restart_seen = 1'b0;
  end

  always @(posedge div) if (!track) fork take_modulus(0); join_none

  always @(posedge clk) begin
    if (restart) begin
      restart_seen = 1'b1;
      track        = 1'b1;
      hold         = 1'b1;
    end else if (restart_seen) begin
      restart_seen = 1'b0;
      track        = 1'b0;
      fork take_modulus(28); join_none
    end else begin
      hold = 1'b0;
    end
  end

  // register writes: the channel, then up to eight hops, the first hop_ps after the start has
  // ended in lock and each next one spacing_ps later. With +warm the start skips calibration
  // and takes the race offset and the segments' KVCO from +offset and +kvco.
  integer channel_arg, half_step_arg, gain_arg, warm_arg, kvco_arg, offset_arg;
  integer hop_channel [8];
  integer hops;
  integer channel;
  longint first_ps, spacing_ps, stop_wait_ps;

  task automatic write(input logic [3:0] address, input logic [31:0] data);
    @(negedge clk);
    we    = 1'b1;
    addr  = address;
    wdata = data;
    @(negedge clk);
    we    = 1'b0;
    $display("pll_model_cosim: write %0h = %0d at %0t", address, data, $time);
  endtask

  initial begin
    we    = 1'b0;
    addr  = '0;
    wdata = '0;
    if (!$value$plusargs("channel=%d", channel_arg)) $fatal(1, "pll_model_cosim: no +channel");
    if (!$value$plusargs("half_step=%d", half_step_arg)) $fatal(1, "pll_model_cosim: no +half_step");
    if (!$value$plusargs("gain=%d", gain_arg)) $fatal(1, "pll_model_cosim: no +gain");
    if (!$value$plusargs("warm=%d", warm_arg)) warm_arg = 0;
    if (warm_arg != 0 && !$value$plusargs("kvco=%d", kvco_arg)) $fatal(1, "pll_model_cosim: no +kvco");
    if (warm_arg != 0 && !$value$plusargs("offset=%d", offset_arg)) $fatal(1, "pll_model_cosim: no +offset");
    if (!$value$plusargs("first_ps=%d", first_ps)) first_ps = 1000000;
    if (!$value$plusargs("spacing_ps=%d", spacing_ps)) spacing_ps = 8000000;
    hops = 0;
    for (int k = 0; k < 8; k++) begin
      if (hops == k && $value$plusargs($sformatf("hop%0d=%%d", k), channel)) begin
        hop_channel[k] = channel;
        hops           = k + 1;
      end
    end

    #2;
    wait (rst_n === 1'b1);
    write(4'h1, channel_arg);
    write(4'h2, half_step_arg);
    write(4'h3, gain_arg);
    if (warm_arg != 0) begin
      write(4'h6, kvco_arg);
      write(4'h7, offset_arg);
      write(4'h0, 32'd7);
    end else begin
      write(4'h0, 32'd3);
    end

    // the sequencer ignores channel writes until its cold start is over
    wait (u_logic.u_seq.cold_q === 1'b0 && lock === 1'b1);
    $display("pll_model_cosim: start done at %0t", $time);
    #(first_ps);
    for (int k = 0; k < hops; k++) begin
      write(4'h1, hop_channel[k]);
      #(spacing_ps);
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

  assign loop_o   = {p, code, restart, band, icp, preset, vpre};
  assign count_o  = {hold, track, target};
  assign status_o = {lock, band_fail, cal_fail, loss};

endmodule
