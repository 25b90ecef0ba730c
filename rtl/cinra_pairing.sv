// ============================================================================
// cinra_pairing.sv  auxiliary retiming edge and error-stream shift
// ============================================================================
`timescale 1ps/1fs

module cinra_pairing (
  input  logic        clk,
  input  logic [15:0] data_word,
  input  logic [15:0] error_word,
  input  logic [5:0]  pi_code,
  input  logic [5:0]  pi_align,
  input  logic [5:0]  aux_phase_offset,
  output logic [15:0] data_next,
  output logic [15:0] data,
  output logic [15:0] error_raw,
  output logic [15:0] error_paired,
  output logic [19:0] error_run,
  output logic [1:0]  history
);

  // --------------------------------------------------------------------------
  // Word pipeline
  // --------------------------------------------------------------------------
  // The capture words have only one ck1g5 period to get here, so they go
  // into data_next and error_next with no logic on the way. error_next is
  // also the look-ahead word of the shift. The pipeline has no reset and is
  // flushed before any counter reads it.

  logic [15:0] error_next;
  logic [1:0]  error_older;

  always_ff @(posedge clk) begin
    data_next   <= data_word;
    error_next  <= error_word;
    data        <= data_next;
    error_raw   <= error_next;
    history     <= data[15:14];
    error_older <= error_raw[15:14];
  end

  assign error_run = {error_next[1:0], error_raw, error_older};

  // --------------------------------------------------------------------------
  // Shift of the error stream
  // --------------------------------------------------------------------------
  // a is the auxiliary decision time in codes after the sampling edge of the
  // data bit that the auxiliary slicer samples nearest to. The select is
  // registered, so it follows a new pi_code one word clock late.

  logic signed [5:0] relative;
  logic        [5:0] delay;
  logic signed [7:0] arrival;
  logic              late, early;

  assign relative = $signed(pi_code - pi_align);
  assign delay    = aux_phase_offset + pi_align;
  assign arrival  = 8'(relative) + $signed({2'b00, delay});

  always_ff @(posedge clk) begin
    late  <= arrival >= 8'sd56;
    early <= arrival < -8'sd8;
  end

  assign error_paired = late  ? error_run[19:4]
                      : early ? error_run[15:0]
                      :         error_run[17:2];

endmodule
