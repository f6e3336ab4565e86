// ============================================================================
// bench_fatal.sv  bench that stops with an error after its count
// ============================================================================

module ache_gauge_model_tb;
  initial begin
    $display("bench_failures = 0");
    $fatal(1, "stand-in error");
  end
endmodule
