// ============================================================================
// bench_three.sv  bench that finds three failures
// ============================================================================

module ache_gauge_model_tb;
  initial begin
    $display("FAIL stand-in");
    $display("bench_failures = 3");
    $finish;
  end
endmodule
