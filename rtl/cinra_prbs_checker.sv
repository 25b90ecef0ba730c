// ============================================================================
// cinra_prbs_checker.sv  self-seeding PRBS7 and PRBS31 error counter
// ============================================================================
`timescale 1ps/1fs

module cinra_prbs_checker
  import cinra_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  mode,
  input  logic        resync,
  input  logic [15:0] received,
  output logic [15:0] errors
);

  // --------------------------------------------------------------------------
  // Seeding
  // --------------------------------------------------------------------------
  // The register is loaded with the received bits, one word for PRBS7 and two
  // for PRBS31, and then runs free, so one wrong bit counts once. A seed of
  // all zeros is the lock-up state and no PRBS has such a run, so each such
  // word counts 16 errors and seeding goes on. The register has no reset,
  // because seeding loads it before it is compared.

  logic        long_sequence, active;
  logic [1:0]  mode_seen;
  logic [1:0]  seeded_words;
  logic        seeded;
  logic [30:0] state;
  logic [30:0] loaded;
  logic [15:0] expected;
  logic [4:0]  wrong;
  logic        dead_seed, checking;
  logic [16:0] total;

  assign long_sequence = mode == 2'd2;
  assign active        = mode == 2'd1 || mode == 2'd2;
  assign seeded        = seeded_words == (long_sequence ? 2'd2 : 2'd1);
  assign loaded        = {received, state[30:16]};
  assign dead_seed     = long_sequence ? (seeded_words == 2'd1 && loaded == '0)
                                       : loaded[30:24] == '0;
  assign expected      = prbs_next(state, long_sequence);
  assign wrong         = ones16(expected ^ received);
  assign total         = {1'b0, errors} + (seeded ? 17'(wrong) : 17'd16);
  assign checking      = !resync && mode == mode_seen && active;

  // --------------------------------------------------------------------------
  // Checking
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seeded_words <= '0;
      mode_seen    <= '0;
      errors       <= '0;
    end else begin
      mode_seen <= mode;
      if (!checking) begin
        seeded_words <= '0;
        if (resync)
          errors <= '0;
      end else if (!seeded) begin
        if (dead_seed) begin
          seeded_words <= '0;
          errors       <= total[16] ? 16'hFFFF : total[15:0];
        end else begin
          seeded_words <= seeded_words + 2'd1;
        end
      end else begin
        errors <= total[16] ? 16'hFFFF : total[15:0];
      end
    end
  end

  always_ff @(posedge clk)
    if (checking)
      state <= seeded ? {expected, state[30:16]} : loaded;

endmodule
