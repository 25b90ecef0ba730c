// ============================================================================
// cinra_sslms.sv  sign-sign LMS votes and step counters of one path
// ============================================================================
`timescale 1ps/1fs

module cinra_sslms #(
  parameter int ODD          = 0,
  parameter int UPDATE_COUNT = 16
) (
  input  logic        clk,
  input  logic        rst_n,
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

  logic [17:0]      decided;
  logic signed [4:0] vote [3];

  assign decided = {data, history};

  always_comb begin
    for (int n = 0; n < 3; n++)
      vote[n] = '0;
    for (int i = 0; i < 8; i++) begin
      if (data[2 * i + ODD]) begin
        vote[0] = vote[0] + ((error[2 * i + ODD] == decided[2 * i + ODD + 1]) ? 5'sd1 : -5'sd1);
        vote[1] = vote[1] + ((error[2 * i + ODD] == decided[2 * i + ODD])     ? 5'sd1 : -5'sd1);
        vote[2] = vote[2] + (error[2 * i + ODD] ? 5'sd1 : -5'sd1);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Up-down counters
  // --------------------------------------------------------------------------

  logic signed [7:0] count [3];
  logic signed [7:0] total [3];
  logic        [2:0] up, down;

  always_comb begin
    for (int n = 0; n < 3; n++) begin
      total[n] = count[n] + 8'(vote[n]);
      up[n]    = total[n] >= 8'(UPDATE_COUNT);
      down[n]  = total[n] <= -8'(UPDATE_COUNT);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int n = 0; n < 3; n++)
        count[n] <= '0;
      step_up   <= '0;
      step_down <= '0;
    end else if (!enable) begin
      for (int n = 0; n < 3; n++)
        count[n] <= '0;
      step_up   <= '0;
      step_down <= '0;
    end else begin
      for (int n = 0; n < 3; n++)
        count[n] <= (up[n] || down[n]) ? '0 : total[n];
      step_up   <= up;
      step_down <= down;
    end
  end

endmodule
