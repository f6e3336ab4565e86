// ============================================================================
// encoder_gates.v  stand-in for the encoder's gate netlist
// ============================================================================

module ache_gauge_encoder(clk);
  input clk;
endmodule
