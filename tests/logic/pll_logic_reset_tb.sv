// Reset of pll_logic: every output bit known from reset on

`timescale 1ps/1ps

module pll_logic_reset_tb;

  logic        clk = 1'b0;
  logic        clk_on = 1'b0;
  logic        rst_n = 1'b1;
  logic        div = 1'b0;
  logic        div_on = 1'b0;
  logic        early = 1'bx;
  logic        inwin = 1'bx;
  logic        we = 1'bx;
  logic [3:0]  addr = 'x;
  logic [31:0] wdata = 'x;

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

  // reference and a free-running div, each started on demand
  always begin
    wait (clk_on);
    #4000 clk = 1'b1;
    #4000 clk = 1'b0;
  end

  always begin
    wait (div_on);
    @(posedge clk);
    #300  div = 1'b1;
    #3000 div = 1'b0;
  end

  // Icarus 13 returns 1 for $isunknown of a concatenation even when every bit is known, so
  // each output bit is compared with 0 and 1 on its own.
  localparam int Bits = 70;

  logic [Bits-1:0] outputs;
  string           names [Bits];
  bit              seen [Bits];
  int              samples = 0;

  assign outputs = {rdata, p, code, restart, band, icp, preset, vpre, flag_delay,
                    lock, loss, band_fail, cal_fail, refused};

  initial begin
    int k;
    k = Bits;
    for (int i = 31; i >= 0; i--) names[--k] = $sformatf("reg_rdata_o[%0d]", i);
    for (int i = 1; i >= 0; i--) names[--k] = $sformatf("p_o[%0d]", i);
    for (int i = 9; i >= 0; i--) names[--k] = $sformatf("code_o[%0d]", i);
    names[--k] = "restart_o";
    for (int i = 5; i >= 0; i--) names[--k] = $sformatf("band_o[%0d]", i);
    for (int i = 4; i >= 0; i--) names[--k] = $sformatf("icp_o[%0d]", i);
    names[--k] = "preset_o";
    for (int i = 1; i >= 0; i--) names[--k] = $sformatf("vpre_o[%0d]", i);
    for (int i = 5; i >= 0; i--) names[--k] = $sformatf("flag_delay_o[%0d]", i);
    names[--k] = "lock_o";
    names[--k] = "loss_o";
    names[--k] = "band_fail_o";
    names[--k] = "cal_fail_o";
    names[--k] = "refused_o";
  end

  task automatic sample(input string phase);
    samples++;
    for (int i = 0; i < Bits; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !seen[i]) begin
        seen[i] = 1'b1;
        $display("unknown %s during %s at %0t", names[i], phase, $time);
      end
    end
  endtask

  task automatic run(input int n, input string phase);
    repeat (n) begin
      @(posedge clk) #1000 sample(phase);
      @(negedge clk) #1 sample(phase);
    end
  endtask

  initial begin
    // power-on reset with the clocks stopped and the inputs unknown
    #100 rst_n = 1'b0;
    #100 sample("reset with no clock");

    // held in reset with the clocks running
    clk_on = 1'b1;
    div_on = 1'b1;
    run(20, "reset with clocks");

    // released with the port idle and the flags known
    early = 1'b0;
    inwin = 1'b0;
    we    = 1'b0;
    addr  = 4'h0;
    wdata = '0;
    @(posedge clk) #1000 rst_n = 1'b1;
    run(50, "idle after release");

    // enabled: the sequence starts its first band race
    @(negedge clk);
    we    = 1'b1;
    addr  = 4'h0;
    wdata = 32'd3;
    @(negedge clk);
    we = 1'b0;
    for (int a = 0; a < 8; a++) begin
      @(negedge clk) addr = a[3:0];
      run(2, "register reads");
    end
    fork
      run(3000, "enabled");
      repeat (6000) begin
        @(negedge clk);
        early = $urandom_range(0, 1);
        inwin = $urandom_range(0, 1);
      end
    join

    // warm start from written calibration registers
    @(negedge clk);
    we    = 1'b1;
    addr  = 4'h0;
    wdata = 32'd0;
    @(negedge clk) addr = 4'h6;
    wdata = 32'h00_6a_5c_4e;
    @(negedge clk) addr = 4'h7;
    wdata = 32'hff_ff_fc_00;
    @(negedge clk) addr = 4'h3;
    wdata = 32'd560;
    @(negedge clk) addr = 4'h0;
    wdata = 32'd7;
    @(negedge clk);
    we = 1'b0;
    for (int a = 0; a < 8; a++) begin
      @(negedge clk) addr = a[3:0];
      run(2, "register reads after the warm writes");
    end
    fork
      run(2000, "warm start");
      repeat (4000) begin
        @(negedge clk);
        early = $urandom_range(0, 1);
        inwin = $urandom_range(0, 1);
      end
    join

    // asynchronous assertion between edges, then unknown inputs under reset
    @(posedge clk) #1700 rst_n = 1'b0;
    #1 sample("asynchronous assertion");
    early = 1'bx;
    inwin = 1'bx;
    we    = 1'bx;
    addr  = 'x;
    wdata = 'x;
    run(5, "reset with unknown inputs");

    $display("reset: %0d output bits, %0d samples", Bits, samples);
    $display("done reset");
    $finish;
  end

endmodule
