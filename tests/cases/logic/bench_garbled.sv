// ============================================================================
// bench_garbled.sv  bench whose count is not a number
// ============================================================================

module ache_gauge_model_tb;
  initial begin
    $display("bench_failures = three");
    $finish;
  end
endmodule
