// ============================================================================
// cinra_scan.sv  eye-scan point counter
// ============================================================================
`timescale 1ps/1fs

module cinra_scan #(
  parameter int SETTLE_WORDS = 6
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ready,
  input  logic        start,
  input  logic [15:0] words,
  input  logic [4:0]  disagreements,
  output logic        active,
  output logic [15:0] count
);

  // The settling time covers the word pipeline from the output registers to
  // the disagreement figure, plus the two word clocks of the scan point.

  logic [7:0]  settle;
  logic [15:0] remaining;
  logic [16:0] total;
  logic [15:0] sum;

  assign total = {1'b0, sum} + 17'(disagreements);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active    <= 1'b0;
      settle    <= '0;
      remaining <= '0;
      sum       <= '0;
      count     <= '0;
    end else if (!active) begin
      if (start && ready) begin
        active    <= 1'b1;
        settle    <= 8'(SETTLE_WORDS);
        remaining <= words;
        sum       <= '0;
      end
    end else if (!ready) begin
      active <= 1'b0;
    end else if (settle != '0) begin
      settle <= settle - 8'd1;
    end else if (remaining != '0) begin
      remaining <= remaining - 16'd1;
      sum       <= total[16] ? 16'hFFFF : total[15:0];
    end else begin
      count  <= sum;
      active <= 1'b0;
    end
  end

endmodule
