// ============================================================================
// ache_gauge_reset_tb.sv  unknown outputs after reset, RTL and gates
// ============================================================================
`timescale 1ps/1ps

module ache_gauge_reset_tb;

  localparam int PERIOD      = 4000;
  localparam int SETTLE      = 500;
  localparam int RESET_EDGES = 4;
  localparam int RUN_EDGES   = 6;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [14:0] therm;
  logic [3:0]  bo_code;

  logic [4:0]  rtl_out;
  logic [4:0]  gate_out;

  always #(PERIOD / 2) clk = ~clk;

  // ==========================================================================
  // Encoder as RTL and as the synthesised gate netlist
  // ==========================================================================

  ache_gauge_encoder rtl (
    .clk      (clk),
    .rst_n    (rst_n),
    .therm    (therm),
    .bo_code  (bo_code),
    .code     (rtl_out[3:0]),
    .brownout (rtl_out[4])
  );

  // The gate netlist's module is renamed by the run script, so both views
  // can stand in one bench.
  ache_gauge_encoder_gates gates (
    .clk       (clk),
    .rst_n     (rst_n),
    .therm_0   (therm[0]),
    .therm_1   (therm[1]),
    .therm_2   (therm[2]),
    .therm_3   (therm[3]),
    .therm_4   (therm[4]),
    .therm_5   (therm[5]),
    .therm_6   (therm[6]),
    .therm_7   (therm[7]),
    .therm_8   (therm[8]),
    .therm_9   (therm[9]),
    .therm_10  (therm[10]),
    .therm_11  (therm[11]),
    .therm_12  (therm[12]),
    .therm_13  (therm[13]),
    .therm_14  (therm[14]),
    .bo_code_0 (bo_code[0]),
    .bo_code_1 (bo_code[1]),
    .bo_code_2 (bo_code[2]),
    .bo_code_3 (bo_code[3]),
    .code_0    (gate_out[0]),
    .code_1    (gate_out[1]),
    .code_2    (gate_out[2]),
    .code_3    (gate_out[3]),
    .brownout  (gate_out[4])
  );

  // ==========================================================================
  // Unknown output bits
  // ==========================================================================

  // A bit counts once in each phase and view if it is X or Z at any sample.
  logic [4:0] unknown [2][2];
  int         samples = 0;

  function automatic logic [4:0] unknown_bits(logic [4:0] value);
    logic [4:0] bits;
    for (int i = 0; i < 5; i++) bits[i] = $isunknown(value[i]);
    return bits;
  endfunction

  task automatic sample(int phase);
    samples++;
    unknown[0][phase] |= unknown_bits(rtl_out);
    unknown[1][phase] |= unknown_bits(gate_out);
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    string views  [2] = '{"rtl", "gates"};
    string phases [2] = '{"in reset", "after release"};
    string names  [5] = '{"code[0]", "code[1]", "code[2]", "code[3]", "brownout"};
    int    total = 0;

    foreach (unknown[view, phase]) unknown[view][phase] = '0;

    // Unknown state and inputs, then reset asserted between edges
    rst_n   = 1'bx;
    therm   = 'x;
    bo_code = 'x;
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b0;
    #1 sample(0);
    repeat (RESET_EDGES) begin
      @(posedge clk);
      #(SETTLE) sample(0);
    end

    // Defined inputs, still in reset
    therm   = 15'h007f;
    bo_code = 4'd4;
    @(posedge clk);
    #(SETTLE) sample(0);

    // Released mid-cycle
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (RUN_EDGES) begin
      @(posedge clk);
      #(SETTLE) sample(1);
    end

    foreach (unknown[view, phase])
      for (int i = 0; i < 5; i++)
        if (unknown[view][phase][i]) begin
          total++;
          $display("unknown %s %s %s", views[view], phases[phase], names[i]);
        end

    if (samples != RESET_EDGES + 2 + RUN_EDGES) begin
      $display("reset test took %0d samples", samples);
      $fatal(1);
    end
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
