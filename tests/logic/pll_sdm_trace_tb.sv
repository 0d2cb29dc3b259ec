// Stimulus of logic_cosim_smoke.cir in Icarus, printed the same way

`timescale 1ps/1ps

module pll_sdm_trace_tb;

  logic       clk = 1'b1;
  logic       div = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] p;
  logic [9:0] code;

  pll_sdm_cosim dut (
    .clk_i  (clk),
    .div_i  (div),
    .rst_ni (rst_n),
    .p_o    (p),
    .code_o (code)
  );

  always #4000 clk = ~clk;

  always @(posedge clk) begin
    #300  div = 1'b1;
    #4000 div = 1'b0;
  end

  initial #17000 rst_n = 1'b1;

  // sample 2 ns after each reference edge
  initial begin
    for (int m = 0; m < 80; m++) begin
      #(m * 8000 + 2000 - $time);
      $display("cycle %0d p %0d code %0d", m, p, code);
    end
    $finish;
  end

endmodule
