// ============================================================================
// bench_silent.sv  bench that ends without its count
// ============================================================================

module ache_gauge_model_tb;
  initial $finish;
endmodule
