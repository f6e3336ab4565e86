// ============================================================================
// ache_gauge_encoder.sv  fat-tree thermometer encoder with brown-out flag
// ============================================================================

module ache_gauge_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] therm,
  input  logic [3:0]  bo_code,
  output logic [3:0]  code,
  output logic        brownout
);

  // --------------------------------------------------------------------------
  // Bubble correction
  // --------------------------------------------------------------------------

  // Each bit is replaced by the majority of itself and its two neighbours,
  // which removes a lone 0 among ones or a lone 1 among zeros. A bubble
  // right at the top (101 around the transition) gives the code between the
  // two readings. Two adjacent wrong bits are not corrected. The virtual
  // bits below 0 and above 14 are tied to 1 and 0.
  logic [16:0] padded;
  logic [14:0] voted;

  assign padded = {1'b0, therm, 1'b1};

  always_comb begin
    for (int i = 0; i < 15; i++) begin
      voted[i] = (padded[i] & padded[i+1]) | (padded[i+1] & padded[i+2])
               | (padded[i] & padded[i+2]);
    end
  end

  // --------------------------------------------------------------------------
  // Thermometer to one-hot
  // --------------------------------------------------------------------------

  // Line k is hot when exactly k thresholds lie below the rail.
  logic [16:0] edges;
  logic [15:0] one_hot;

  assign edges = {1'b0, voted, 1'b1};

  always_comb begin
    for (int k = 0; k < 16; k++) begin
      one_hot[k] = edges[k] & ~edges[k+1];
    end
  end

  // --------------------------------------------------------------------------
  // Fat tree of OR gates
  // --------------------------------------------------------------------------

  logic [3:0] code_next;

  always_comb begin
    code_next = '0;
    for (int k = 1; k < 16; k++) begin
      for (int b = 0; b < 4; b++) begin
        if (k[b]) code_next[b] = code_next[b] | one_hot[k];
      end
    end
  end

  // --------------------------------------------------------------------------
  // Reset release
  // --------------------------------------------------------------------------

  // RST_N clears the registers at once but is released through two flops, so
  // the registers see the release just after a clock edge, clear of their
  // recovery window. The first valid code leaves the third rising edge after
  // RST_N rises.
  logic [1:0] release_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= '0;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  assign rst_sync_n = release_sync[1];

  // --------------------------------------------------------------------------
  // Output registers
  // --------------------------------------------------------------------------

  // The flag is compared against the code of this cycle before the register,
  // so code and flag leave the same clock edge whenever the compare settles
  // within the low half period. BROWNOUT resets high, so that it reads
  // brown-out with CODE = 0 until the first valid sample.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      code     <= '0;
      brownout <= 1'b1;
    end else begin
      code     <= code_next;
      brownout <= code_next < bo_code;
    end
  end

endmodule
