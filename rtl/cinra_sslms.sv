// ============================================================================
// cinra_sslms.sv  sign-sign LMS votes and step counters of one path
// ============================================================================
`timescale 1ps/1fs

module cinra_sslms
  import cinra_pkg::*;
#(
  parameter int ODD          = 0,
  parameter int UPDATE_COUNT = DEFAULT_UPDATE_COUNT
) (
  input  logic        clk,
  input  logic        enable,
  input  logic [15:0] data,
  input  logic [15:0] error,
  input  logic [1:0]  history,
  output logic [2:0]  step_up,
  output logic [2:0]  step_down
);

  // --------------------------------------------------------------------------
  // Votes of one word
  // --------------------------------------------------------------------------
  // Only bits decided 1 vote. Index 0 is tap 1, 1 is tap 2, 2 is the level.
  // Each vote is the count of agreeing bits taken twice, less the bits
  // decided 1.

  localparam int TOTAL_BITS = $clog2(UPDATE_COUNT + 8) + 1;

  logic [17:0]       decided;
  logic [7:0]        voting, agree [3];
  logic signed [4:0] vote [3];

  assign decided = {data, history};

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      voting[i]   = data[2 * i + ODD];
      agree[0][i] = error[2 * i + ODD] == decided[2 * i + ODD + 1];
      agree[1][i] = error[2 * i + ODD] == decided[2 * i + ODD];
      agree[2][i] = error[2 * i + ODD];
    end
    for (int n = 0; n < 3; n++)
      vote[n] = 5'(ones8(voting & agree[n]) << 1) - 5'(ones8(voting));
  end

  // --------------------------------------------------------------------------
  // Up-down counters
  // --------------------------------------------------------------------------
  // The vote sums are registered ahead of the counters to keep the vote
  // adders and the counter in separate word clocks. A counter that holds
  // stays within UPDATE_COUNT - 1 of zero, so it is one bit narrower than
  // the total. The registers need no reset, because they are cleared
  // whenever the path is not enabled, which includes reset.

  logic signed [4:0]            vote_sum [3];
  logic signed [TOTAL_BITS-2:0] count [3];
  logic signed [TOTAL_BITS-1:0] total [3];
  logic        [2:0]            up, down;

  always_comb begin
    for (int n = 0; n < 3; n++) begin
      total[n] = TOTAL_BITS'(count[n]) + TOTAL_BITS'(vote_sum[n]);
      up[n]    = total[n] >= TOTAL_BITS'(UPDATE_COUNT);
      down[n]  = total[n] <= -TOTAL_BITS'(UPDATE_COUNT);
    end
  end

  always_ff @(posedge clk) begin
    if (!enable) begin
      for (int n = 0; n < 3; n++) begin
        vote_sum[n] <= '0;
        count[n]    <= '0;
      end
      step_up   <= '0;
      step_down <= '0;
    end else begin
      for (int n = 0; n < 3; n++) begin
        vote_sum[n] <= vote[n];
        count[n]    <= (up[n] || down[n]) ? '0 : (TOTAL_BITS - 1)'(total[n]);
      end
      step_up   <= up;
      step_down <= down;
    end
  end

endmodule
