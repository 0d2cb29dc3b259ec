// Reset of pll_sdm: no unknown output, mid-scale code

`timescale 1ps/1ps

module pll_sdm_reset_tb;

  parameter int unsigned DivLatency = 0;

  logic        clk = 1'b1;
  logic        clk_on = 1'b0;
  logic        rst_n = 1'b1;
  logic        div = 1'b0;
  logic        div_on = 1'b0;
  logic [23:0] frac = 24'd10066330;
  logic [1:0]  nint = 2'd1;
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

  // reference and div, each started on demand
  always begin
    wait (clk_on);
    #4000 clk = 1'b0;
    #4000 clk = 1'b1;
  end

  always begin
    wait (div_on);
    @(posedge clk);
    #300  div = 1'b1;
    #3000 div = 1'b0;
  end

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input logic ok);
    if (ok === 1'b1) passed++;
    else begin
      failed++;
      $display("FAIL %s: p %b code %b at %0t", name, p, code, $time);
    end
  endtask

  // Icarus 13 returns 1 for $isunknown of any concatenation, so each output is tested alone.
  function automatic logic known();
    return !$isunknown(p) && !$isunknown(code);
  endfunction

  function automatic logic at_reset();
    return p === 2'd0 && code === 10'd512;
  endfunction

  int unknown;
  int first_code;

  initial begin
    $display("pll_sdm reset, DivLatency %0d", DivLatency);

    // power-on reset with both clocks stopped
    #100 rst_n = 1'b0;
    #100 check("known with no clock", known());
    check("reset values with no clock", at_reset());

    // held in reset with the clocks running
    clk_on = 1'b1;
    div_on = 1'b1;
    unknown = 0;
    repeat (20) begin
      @(posedge clk) #2000;
      if (!at_reset()) unknown++;
      @(negedge clk) #1;
      if (!at_reset()) unknown++;
    end
    check("reset values held against clock and div", unknown == 0);

    // release 1 ns after a rising edge and run
    @(posedge clk) #1000 rst_n = 1'b1;
    unknown = 0;
    repeat (DivLatency) begin
      @(negedge clk) #1;
      if (code !== 10'd512) unknown++;
    end
    check("mid-scale code until the first residue arrives", unknown == 0);
    @(negedge clk) #1 first_code = code;
    check("first code is half of gain", first_code == 338);

    unknown = 0;
    repeat (300) begin
      @(posedge clk) #1;
      if (!known()) unknown++;
      @(negedge clk) #1;
      if (!known()) unknown++;
    end
    check("known for 300 cycles after release", unknown == 0);

    // asynchronous assertion between edges
    @(posedge clk) #1700 rst_n = 1'b0;
    #1 check("asynchronous assertion", at_reset());

    // inputs unknown while reset is held
    frac = 'x;
    nint = 'x;
    gain = 'x;
    unknown = 0;
    repeat (5) begin
      @(negedge clk) #1;
      if (!at_reset()) unknown++;
    end
    check("reset values with unknown settings", unknown == 0);
    frac = 24'd10066330;
    nint = 2'd1;
    gain = 10'd675;

    // release with div stopped, as before the divider restarts
    div_on = 1'b0;
    @(posedge clk) #1000 rst_n = 1'b1;
    unknown = 0;
    repeat (50) begin
      @(negedge clk) #1;
      if (!known()) unknown++;
    end
    check("known with div stopped", unknown == 0 && p === 2'd0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
