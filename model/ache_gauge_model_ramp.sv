// ============================================================================
// ache_gauge_model_ramp.sv  model on a piecewise-linear rail, sampled per cycle
// ============================================================================
`timescale 1ps/1fs

module ache_gauge_model_ramp;

  // --------------------------------------------------------------------------
  // Settings from the command line
  // --------------------------------------------------------------------------

  // +rail_pwl=FILE    "seconds volts" per line, as the transistor deck's PWL
  // +samples=FILE     one line per clock cycle: cycle, rail, therm[0..14],
  //                   then the registered code and flag
  // +period=SECONDS   clock period, falling edges at whole periods
  // +vref=VOLTS       reference at the VREF pin
  // +cycles=N         cycles to run
  // +model_params=    passed on to the model
  string pwl_path, samples_path;
  real   period = 4e-9, reference = 0.65;
  int    cycles;

  real pwl_time [$];
  real pwl_rail [$];

  real        rail, vref;
  logic       clk = 1'b0, rst_n = 1'b0;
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

  // Linear between breakpoints; the search resumes where it last stopped,
  // because time only moves forward.
  int segment = 1;

  function automatic real rail_at(real seconds);
    while (segment < pwl_time.size() - 1 && seconds > pwl_time[segment]) segment++;
    if (seconds <= pwl_time[0]) return pwl_rail[0];
    if (seconds >= pwl_time[pwl_time.size()-1]) return pwl_rail[pwl_time.size()-1];
    return pwl_rail[segment-1] + (pwl_rail[segment] - pwl_rail[segment-1])
         * (seconds - pwl_time[segment-1]) / (pwl_time[segment] - pwl_time[segment-1]);
  endfunction

  // --------------------------------------------------------------------------
  // Rail source, 5 ps resolution
  // --------------------------------------------------------------------------

  initial begin
    int  file, count;
    real seconds, volts;

    if (!$value$plusargs("rail_pwl=%s", pwl_path)) $fatal(1, "ramp: no +rail_pwl");
    if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "ramp: no +samples");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "ramp: no +cycles");
    void'($value$plusargs("period=%f", period));
    void'($value$plusargs("vref=%f", reference));

    file = $fopen(pwl_path, "r");
    if (file == 0) $fatal(1, "ramp: cannot open %s", pwl_path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f\n", seconds, volts);
      if (count != 2) $fatal(1, "ramp: unreadable line in %s", pwl_path);
      pwl_time.push_back(seconds);
      pwl_rail.push_back(volts);
    end
    $fclose(file);
    if (pwl_time.size() < 2) $fatal(1, "ramp: %s holds fewer than two points", pwl_path);

    vref = reference;
    rail = rail_at(0.0);
    forever begin
      #5;
      rail = rail_at($realtime * 1e-12);
    end
  end

  // --------------------------------------------------------------------------
  // Clock and reset
  // --------------------------------------------------------------------------

  // High in the second half of each period, as the transistor benches' clock.
  initial begin
    #(period * 1e12 / 2);
    forever begin
      clk = 1'b1;
      #(period * 1e12 / 2);
      clk = 1'b0;
      #(period * 1e12 / 2);
    end
  end

  initial #(1.25 * period * 1e12) rst_n = 1'b1;

  // --------------------------------------------------------------------------
  // Samples
  // --------------------------------------------------------------------------

  // The rail at each falling edge, and the latches 0.4 periods later.
  initial begin
    int  file;
    real sampled;

    file = $fopen(samples_path, "w");
    if (file == 0) $fatal(1, "ramp: cannot write %s", samples_path);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      if (cycle * period * 1e12 > $realtime) #(cycle * period * 1e12 - $realtime);
      sampled = rail;
      #(0.4 * period * 1e12);
      $fwrite(file, "%0d %.7f", cycle, sampled);
      for (int i = 0; i < 15; i++) $fwrite(file, " %0d", dut.therm[i] === 1'b1);
      // Unknown before the first registered sample, written as -1
      $fwrite(file, " %0d %0d\n", $isunknown(code) ? -1 : int'(code),
              $isunknown(brownout) ? -1 : int'(brownout));
    end
    $fclose(file);
    $finish;
  end

endmodule
