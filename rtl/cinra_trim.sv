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
  input  logic signed [8:0] start_code,
  input  logic              accumulate,
  input  logic [3:0]        ones,
  input  logic              evaluate,
  output logic signed [8:0] code,
  output logic              done,
  output logic              fail
);

  localparam int HALF = COUNT_WORDS * 4;
  localparam int COUNT_BITS = $clog2(COUNT_WORDS * 8 + 1);

  // --------------------------------------------------------------------------
  // Crossing search
  // --------------------------------------------------------------------------
  // A density above one half means the threshold is too low, so the code
  // goes up. Of the two codes around the crossing the one whose count is
  // nearer half is kept, the later one on a tie.

  logic [COUNT_BITS-1:0] count, previous;
  logic                  first, rising;
  logic [COUNT_BITS-1:0] distance_now, distance_before;
  logic signed [8:0]     next_code;
  logic                  crossed;

  assign distance_now    = (count >= COUNT_BITS'(HALF)) ? count - COUNT_BITS'(HALF) : COUNT_BITS'(HALF) - count;
  assign distance_before = (previous >= COUNT_BITS'(HALF)) ? previous - COUNT_BITS'(HALF)
                                                           : COUNT_BITS'(HALF) - previous;
  assign crossed   = rising ? (count <= COUNT_BITS'(HALF)) : (count >= COUNT_BITS'(HALF));
  assign next_code = (first ? (count > COUNT_BITS'(HALF)) : rising) ? code + 9'sd1 : code - 9'sd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code     <= '0;
      count    <= '0;
      previous <= '0;
      first    <= 1'b1;
      rising   <= 1'b0;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else if (start) begin
      code     <= start_code;
      count    <= '0;
      previous <= '0;
      first    <= 1'b1;
      rising   <= 1'b0;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else if (!done && !fail) begin
      if (accumulate)
        count <= count + COUNT_BITS'(ones);

      if (evaluate) begin
        count    <= '0;
        previous <= count;
        first    <= 1'b0;
        if (first && count == COUNT_BITS'(HALF)) begin
          done <= 1'b1;
        end else if (!first && crossed) begin
          done <= 1'b1;
          if (distance_before < distance_now)
            code <= rising ? code - 9'sd1 : code + 9'sd1;
        end else begin
          if (first)
            rising <= count > COUNT_BITS'(HALF);
          code <= next_code;
          if (next_code >= 9'(DAC_RAIL) || next_code <= -9'(DAC_RAIL))
            fail <= 1'b1;
        end
      end
    end
  end

endmodule
