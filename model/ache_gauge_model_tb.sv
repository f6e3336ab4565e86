// ============================================================================
// ache_gauge_model_tb.sv  self-checking bench of the encoder in the model
// ============================================================================
`timescale 1ps/1fs

module ache_gauge_model_tb;

  localparam realtime PERIOD          = 4000.0;
  localparam realtime SETTLE          = 500.0;
  localparam real     VREF            = 0.65;
  localparam real     BOTTOM          = 1.02;
  localparam real     LSB             = 0.02;
  localparam int      CODES           = 16;
  localparam int      BITS            = 15;
  localparam int      EXPECTED_CHECKS = 556;
  localparam int      TIMEOUT_CYCLES  = 2000;

  real        rail = BOTTOM - LSB / 2.0;
  real        vref = VREF;
  logic       clk  = 1'b0;
  logic       rst_n;
  logic [3:0] bo_code = 4'd4;
  logic [3:0] code;
  logic       brownout;

  int checks   = 0;
  int failures = 0;

  ache_gauge_model dut (
    .rail     (rail),
    .vref     (vref),
    .clk      (clk),
    .rst_n    (rst_n),
    .bo_code  (bo_code),
    .code     (code),
    .brownout (brownout)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // ==========================================================================
  // References
  // ==========================================================================

  function automatic real centre(int n);
    return BOTTOM - LSB / 2.0 + LSB * n;
  endfunction

  // Threshold i lies at 1.02 + 0.02 i V of rail, and the code counts the
  // thresholds below the rail.
  function automatic int rail_code(real volts);
    int count = 0;
    for (int i = 0; i < BITS; i++)
      if (volts > BOTTOM + LSB * i) count++;
    return count;
  endfunction

  function automatic logic [BITS-1:0] thermometer(int n);
    logic [BITS:0] word = (1 << n) - 1;
    return word[BITS-1:0];
  endfunction

  // Code n with bit j flipped. The transition of code n lies between bits
  // n-1 and n. Flipping bit n-1 or n leaves a clean thermometer code of n-1
  // or n+1 ones. Flipping bit n-2 or n+1 leaves 101 across the transition,
  // which reads as the code between the lowest zero and the highest one,
  // again n-1 or n+1. A flip further away is a lone wrong bit and reads n.
  function automatic int bubble_code(int n, int j);
    if (j == n - 1 || j == n - 2) return n - 1;
    if (j == n || j == n + 1) return n + 1;
    return n;
  endfunction

  // BROWNOUT is asserted while the code lies below BO_CODE.
  function automatic logic flag(int want);
    return want < bo_code;
  endfunction

  // ==========================================================================
  // Checks
  // ==========================================================================

  task automatic expect_true(bit pass, string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %0t  %s", $realtime, what);
    end
  endtask

  task automatic check(string what, int want, logic want_flag);
    expect_true(code === want[3:0] && brownout === want_flag,
                $sformatf("%s: code %0d brownout %b, expected code %0d brownout %b",
                          what, code, brownout, want, want_flag));
  endtask

  task automatic check_reset(string what);
    check(what, 0, 1'b1);
  endtask

  // Rail changed 100 ps after a rising edge, well ahead of the falling edge
  // that samples it, and checked three edges later.
  task automatic settle(real volts);
    @(posedge clk);
    #100 rail = volts;
    repeat (3) @(posedge clk);
    #(SETTLE);
  endtask

  // Forced while the latches hold, so the next rising edge registers it. A
  // force cannot name a task's own variable, so the word goes through forced.
  logic [BITS-1:0] forced;

  task automatic force_check(logic [BITS-1:0] word, int want, string what);
    @(negedge clk);
    #(SETTLE);
    forced = word;
    force dut.therm = forced;
    @(posedge clk);
    #(SETTLE);
    check($sformatf("%s therm %b", what, word), want, flag(want));
  endtask

  // After RST_N rises, the two synchroniser flops hold the registers in reset
  // through the first two rising edges. The third edge gives the code.
  task automatic release_check(string what, int want);
    for (int count = 1; count <= 3; count++) begin
      @(posedge clk);
      #(SETTLE);
      if (count < 3) check_reset($sformatf("%s, edge %0d after release", what, count));
      else           check($sformatf("%s, edge 3 after release", what), want, flag(want));
    end
  endtask

  // ==========================================================================
  // Output change times
  // ==========================================================================

  realtime code_time = 0.0;
  realtime flag_time = 0.0;

  always @(code)     code_time = $realtime;
  always @(brownout) flag_time = $realtime;

  task automatic latency_check(string what, realtime edge_time);
    expect_true(code_time == flag_time && code_time >= edge_time
                && code_time < edge_time + SETTLE,
                $sformatf("%s: code moved at %0t and brownout at %0t, expected both at the edge at %0t",
                          what, code_time, flag_time, edge_time));
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    realtime edge_time;
    int      want;

    $timeformat(-12, 1, " ps", 0);

    // Power-up reset, released 1.25 periods in as on the transistor benches
    rst_n = 1'bx;
    rail  = centre(9);
    #1 rst_n = 1'b0;
    #999 check_reset("in reset before the first edge");
    #(1.25 * PERIOD - 1000.0) rst_n = 1'b1;
    release_check("power-up reset", 9);

    // Thermometer codes from the rail, every BO_CODE against every code
    for (int n = 0; n < CODES; n++) begin
      bo_code = 4'd4;
      settle(centre(n));
      want = rail_code(centre(n));
      check($sformatf("rail %.3f V", centre(n)), want, flag(want));
      for (int b = 0; b < CODES; b++) begin
        bo_code = b;
        @(posedge clk);
        #(SETTLE);
        check($sformatf("rail %.3f V, BO_CODE %0d", centre(n), b), want, flag(want));
      end
    end

    // Forced thermometer codes and single bubbles, BO_CODE on either side
    for (int n = 0; n < CODES; n++) begin
      bo_code = n;
      force_check(thermometer(n), n, "thermometer");
      for (int j = 0; j < BITS; j++) begin
        want    = bubble_code(n, j);
        bo_code = 4'(want + (j & 1));
        force_check(thermometer(n) ^ (1 << j), want, "one bubble");
      end
    end
    release dut.therm;

    // Reset asserted between edges, released mid-cycle
    bo_code = 4'd4;
    settle(centre(11));
    check("before reset", 11, 1'b0);
    #(800) rst_n = 1'b0;
    #10 check_reset("reset asserted between edges");
    repeat (3) begin
      @(posedge clk);
      #(SETTLE);
      check_reset("held in reset");
    end
    #(500) rst_n = 1'b1;
    release_check("release mid-cycle", 11);

    // Released 10 ps before a rising edge
    @(posedge clk);
    #(1300) rst_n = 1'b0;
    #10 check_reset("reset asserted between edges");
    @(posedge clk);
    #(PERIOD - 10.0) rst_n = 1'b1;
    #(5) check_reset("released 5 ps before an edge");
    release_check("release 10 ps before an edge", 11);

    // Pulse shorter than a clock cycle
    @(negedge clk);
    #(500) rst_n = 1'b0;
    #10 check_reset("short reset pulse");
    #(500) rst_n = 1'b1;
    release_check("short reset pulse", 11);

    // Code and flag leave the same edge: a rail change before the falling
    // edge is registered on the next rising edge, and one just after it
    // waits a cycle longer because the latches hold.
    bo_code = 4'd8;
    settle(centre(12));
    check("before the step down", 12, 1'b0);
    @(posedge clk);
    #100 rail = centre(2);
    #(PERIOD - 200.0) check("100 ps before the registering edge", 12, 1'b0);
    @(posedge clk);
    edge_time = $realtime;
    #(SETTLE) check("step down registered", 2, 1'b1);
    latency_check("step down sampled", edge_time);

    @(negedge clk);
    #100 rail = centre(12);
    @(posedge clk);
    #(SETTLE) check("step up after the falling edge, first edge", 2, 1'b1);
    @(posedge clk);
    edge_time = $realtime;
    #(SETTLE) check("step up after the falling edge, second edge", 12, 1'b0);
    latency_check("step up held by the latches", edge_time);

    // Summary
    if (checks != EXPECTED_CHECKS) begin
      failures++;
      $display("FAIL ran %0d checks, expected %0d", checks, EXPECTED_CHECKS);
    end
    $display("bench_failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIMEOUT_CYCLES * PERIOD);
    $fatal(1, "bench did not finish within %0d clock cycles", TIMEOUT_CYCLES);
  end

endmodule
