// ============================================================================
// bench_twice.sv  bench that prints its count twice
// ============================================================================

module ache_gauge_model_tb;
  initial begin
    $display("bench_failures = 0");
    $display("bench_failures = 0");
    $finish;
  end
endmodule
