// ============================================================================
// cinra_trim.sv  offset trim of one slicer by its ones density
// ============================================================================
`timescale 1ps/1fs

module cinra_trim
  import cinra_pkg::*;
#(
  parameter int COUNT_WORDS = 16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic [7:0]        code,
  input  logic              accumulate,
  input  logic [3:0]        ones,
  input  logic              evaluate,
  output logic              step_up,
  output logic              step_down,
  output logic              done,
  output logic              fail
);

  localparam int HALF       = COUNT_WORDS * 4;
  localparam int COUNT_BITS = $clog2(COUNT_WORDS * 8 + 1);

  // --------------------------------------------------------------------------
  // Crossing search
  // --------------------------------------------------------------------------
  // A density above one half means the threshold is too low, so the code
  // goes up. Of the two codes around the crossing the one whose count is
  // nearer half is kept, the later one on a tie. The counts lie on either
  // side of half, so the earlier one is nearer when their sum lies on its
  // side of twice half. The code itself, in sign and magnitude, is held by
  // the sequencer, which applies the registered steps.

  logic [COUNT_BITS-1:0] count, previous;
  logic [COUNT_BITS:0]   pair;
  logic                  first, rising;
  logic                  above, below, crossed, earlier_nearer, upward;

  assign above          = count > COUNT_BITS'(HALF);
  assign below          = count < COUNT_BITS'(HALF);
  assign pair           = (COUNT_BITS + 1)'(previous) + (COUNT_BITS + 1)'(count);
  assign crossed        = rising ? !above : !below;
  assign earlier_nearer = rising ? pair < (COUNT_BITS + 1)'(2 * HALF) : pair > (COUNT_BITS + 1)'(2 * HALF);
  assign upward         = first ? above : rising;

  // The search registers have no reset, because start loads them before the
  // first count. The steps and flags are reset, since the sequencer reads them.

  always_ff @(posedge clk) begin
    if (start) begin
      count    <= '0;
      previous <= '0;
      first    <= 1'b1;
      rising   <= 1'b0;
    end else if (!done && !fail) begin
      if (accumulate)
        count <= count + COUNT_BITS'(ones);

      if (evaluate) begin
        count    <= '0;
        previous <= count;
        first    <= 1'b0;
        if (first)
          rising <= above;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_up   <= 1'b0;
      step_down <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else if (start) begin
      step_up   <= 1'b0;
      step_down <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else begin
      step_up   <= 1'b0;
      step_down <= 1'b0;
      if (!done && !fail && evaluate) begin
        if (first && !above && !below) begin
          done <= 1'b1;
        end else if (!first && crossed) begin
          done      <= 1'b1;
          step_up   <= earlier_nearer && !rising;
          step_down <= earlier_nearer && rising;
        end else begin
          step_up   <= upward;
          step_down <= !upward;
          if (code[7] != upward && code[6:0] == 7'(DAC_RAIL - 1))
            fail <= 1'b1;
        end
      end
    end
  end

endmodule
