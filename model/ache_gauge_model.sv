// ============================================================================
// ache_gauge_model.sv  real-number model of the rail monitor
// ============================================================================
`timescale 1ps/1fs

module ache_gauge_model (
  input  real        rail,
  input  real        vref,
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] bo_code,
  output logic [3:0] code,
  output logic       brownout
);

  localparam int  THRESHOLDS  = 15;
  localparam int  LADDER_UNITS = 65;
  localparam int  FOOT_UNITS  = 50;
  localparam real TIME_STEP   = 10e-12;

  // --------------------------------------------------------------------------
  // Parameters
  // --------------------------------------------------------------------------

  // The defaults describe an ideal monitor. +model_params=FILE replaces them
  // with the figures of one corner, one "name index value" per line.
  real divider_ratio = 0.5;
  real divider_step  = 0.5;
  real divider_tau   = 1e-9;
  real ladder_tau    = 1e-9;

  real offset       [THRESHOLDS];
  real hysteresis   [THRESHOLDS];
  real delay_fixed  [THRESHOLDS];
  real delay_regen  [THRESHOLDS];
  real kick         [THRESHOLDS];

  initial begin
    string path, name;
    int    file, index, count;
    real   value;

    for (int i = 0; i < THRESHOLDS; i++) begin
      offset[i]       = 0.0;
      hysteresis[i]   = 0.0;
      delay_fixed[i]  = 0.5e-9;
      delay_regen[i]  = 0.0;
      kick[i]         = 0.0;
    end

    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "model: cannot open %s", path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %d %f\n", name, index, value);
        if (count != 3) $fatal(1, "model: unreadable line in %s", path);
        if (index < 0 || index >= THRESHOLDS) $fatal(1, "model: index %0d of %s", index, name);
        // Icarus mishandles a case on strings, hence the chain.
        if      (name == "divider_ratio") divider_ratio       = value;
        else if (name == "divider_step")  divider_step        = value;
        else if (name == "divider_tau")   divider_tau         = value;
        else if (name == "ladder_tau")    ladder_tau          = value;
        else if (name == "offset")        offset[index]       = value;
        else if (name == "hysteresis")    hysteresis[index]   = value;
        else if (name == "delay_fixed")   delay_fixed[index]  = value;
        else if (name == "delay_regen")   delay_regen[index]  = value;
        else if (name == "kick")          kick[index]         = value;
        else $fatal(1, "model: unknown parameter %s", name);
      end
      $fclose(file);
    end
  end

  // --------------------------------------------------------------------------
  // Sense divider
  // --------------------------------------------------------------------------

  // Compensated divider: the capacitive step follows the rail at once, and
  // the rest of the static ratio follows with the residual time constant.
  //   vsense = divider_step * rail + (divider_ratio - divider_step) * slow
  //   d slow / dt = (rail - slow) / divider_tau
  real slow = 0.0;
  real vsense;
  bit  settled = 0;

  // --------------------------------------------------------------------------
  // Reference ladder
  // --------------------------------------------------------------------------

  // tap[i] = vref * (FOOT_UNITS + 1 + i) / LADDER_UNITS + disturbance
  // Each comparator transition moves every tap by its kick, which decays
  // with the ladder's slowest time constant.
  real disturbance = 0.0;
  real tap [THRESHOLDS];

  // --------------------------------------------------------------------------
  // Comparators
  // --------------------------------------------------------------------------

  // Comparator i heads for 1 once vsense - tap[i] exceeds its offset plus
  // half its hysteresis, and for 0 below offset minus half. It switches when
  // the time since that crossing reaches its regenerative delay at the
  // present overdrive:
  //   delay = delay_fixed + delay_regen * ln(1 mV / overdrive)
  logic [THRESHOLDS-1:0] decision = '0;
  real                   crossed [THRESHOLDS];

  initial for (int i = 0; i < THRESHOLDS; i++) crossed[i] = -1.0;

  always #(TIME_STEP * 1e12) begin
    real now, overdrive, target_offset;

    now = $realtime * 1e-12;
    if (!settled) begin
      slow    = rail;
      settled = 1;
    end
    slow        = slow + (rail - slow) * (1.0 - $exp(-TIME_STEP / divider_tau));
    vsense      = divider_step * rail + (divider_ratio - divider_step) * slow;
    disturbance = disturbance * $exp(-TIME_STEP / ladder_tau);

    for (int i = 0; i < THRESHOLDS; i++) begin
      tap[i] = vref * (FOOT_UNITS + 1 + i) / LADDER_UNITS + disturbance;

      target_offset = decision[i] ? offset[i] - hysteresis[i] / 2.0
                                  : offset[i] + hysteresis[i] / 2.0;
      overdrive = decision[i] ? target_offset - (vsense - tap[i])
                              : (vsense - tap[i]) - target_offset;

      if (overdrive <= 0.0) begin
        crossed[i] = -1.0;
      end else begin
        if (crossed[i] < 0.0) crossed[i] = now;
        if (now - crossed[i] >= delay_fixed[i] + delay_regen[i] * $ln(1e-3 / overdrive)) begin
          decision[i] = ~decision[i];
          crossed[i]  = -1.0;
          disturbance = disturbance + (decision[i] ? kick[i] : -kick[i]);
        end
      end
    end
  end

  // --------------------------------------------------------------------------
  // Latches
  // --------------------------------------------------------------------------

  // Transparent while the clock is high, holding from the falling edge. The
  // nonblocking update lets the output registers take the held value at the
  // rising edge, as the latch's opening delay does in the circuit.
  logic [THRESHOLDS-1:0] therm = '0;

  always @(clk or decision) begin
    if (clk) therm <= decision;
  end

  // --------------------------------------------------------------------------
  // Encoder
  // --------------------------------------------------------------------------

  ache_gauge_encoder encoder (
    .clk      (clk),
    .rst_n    (rst_n),
    .therm    (therm),
    .bo_code  (bo_code),
    .code     (code),
    .brownout (brownout)
  );

endmodule
