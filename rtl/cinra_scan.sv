// ============================================================================
// cinra_scan.sv  eye-scan point counters of both paths
// ============================================================================
`timescale 1ps/1fs

module cinra_scan
  import cinra_pkg::*;
#(
  parameter int SETTLE_WORDS = DEFAULT_SETTLE_WORDS
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ready,
  input  logic        start,
  input  logic [15:0] words,
  input  logic [3:0]  disagreements_e,
  input  logic [3:0]  disagreements_o,
  output logic        active,
  output logic [15:0] count_e,
  output logic [15:0] count_o
);

  // The settling time covers the word pipeline from the output registers to
  // the disagreement figures, plus the two word clocks of the scan point.
  // The sums saturate at 16 bits as they count. Only the state and the
  // results are reset, because a start loads the counters.

  localparam int SETTLE_BITS = $clog2(SETTLE_WORDS + 1);

  logic [SETTLE_BITS-1:0] settle;
  logic [15:0]            remaining;
  logic [15:0]            sum_e, sum_o;
  logic                   last;
  logic                   launch, settling, counting, finish;

  function automatic logic [15:0] saturated(input logic [15:0] sum, input logic [3:0] more);
    logic [16:0] total;
    total = 17'(sum) + 17'(more);
    return total[16] ? 16'hFFFF : total[15:0];
  endfunction

  assign launch   = !active && start && ready;
  assign settling = active && ready && settle != '0;
  assign counting = active && ready && settle == '0 && !last;
  assign finish   = active && ready && settle == '0 && last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active  <= 1'b0;
      count_e <= '0;
      count_o <= '0;
    end else if (launch) begin
      active <= 1'b1;
    end else if (active && !ready) begin
      active <= 1'b0;
    end else if (finish) begin
      count_e <= sum_e;
      count_o <= sum_o;
      active  <= 1'b0;
    end
  end

  always_ff @(posedge clk) begin
    if (launch) begin
      settle    <= SETTLE_BITS'(SETTLE_WORDS);
      remaining <= words;
      last      <= words == '0;
      sum_e     <= '0;
      sum_o     <= '0;
    end else if (settling) begin
      settle <= settle - 1'b1;
    end else if (counting) begin
      remaining <= remaining - 16'd1;
      last      <= remaining == 16'd1;
      sum_e     <= saturated(sum_e, disagreements_e);
      sum_o     <= saturated(sum_o, disagreements_o);
    end
  end

endmodule
