// ============================================================================
// ache_gauge_model_taps.sv  model's ladder taps at one reference
// ============================================================================
`timescale 1ps/1fs

module ache_gauge_model_taps;

  real        rail = 1.2;
  real        vref;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] code;
  logic       brownout;

  ache_gauge_model dut (
    .rail     (rail),
    .vref     (vref),
    .clk      (clk),
    .rst_n    (rst_n),
    .bo_code  (4'd4),
    .code     (code),
    .brownout (brownout)
  );

  // A few model steps, so that every tap has been computed once
  initial begin
    if (!$value$plusargs("vref=%f", vref)) $fatal(1, "taps: +vref=VOLTS is needed");
    #100;
    for (int i = 0; i < 15; i++) $display("tap %0d %.9f", i, dut.tap[i]);
    $finish(0);
  end

endmodule
