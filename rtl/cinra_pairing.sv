// ============================================================================
// cinra_pairing.sv  auxiliary retiming edge and error-stream shift
// ============================================================================
`timescale 1ps/1fs

module cinra_pairing (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data_word,
  input  logic [15:0] error_word,
  input  logic [5:0]  pi_code,
  input  logic [5:0]  pi_align,
  input  logic [5:0]  aux_phase_offset,
  output logic [15:0] data,
  output logic [15:0] error_raw,
  output logic [15:0] error_paired,
  output logic [19:0] error_run,
  output logic [1:0]  history
);

  // --------------------------------------------------------------------------
  // Word pipeline
  // --------------------------------------------------------------------------

  logic [1:0] error_older;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data        <= '0;
      error_raw   <= '0;
      history     <= '0;
      error_older <= '0;
    end else begin
      data        <= data_word;
      error_raw   <= error_word;
      history     <= data[15:14];
      error_older <= error_raw[15:14];
    end
  end

  // --------------------------------------------------------------------------
  // Shift of the error stream
  // --------------------------------------------------------------------------
  // a is the auxiliary decision time in codes after the sampling edge of the
  // data bit that the auxiliary slicer samples nearest to.

  logic signed [5:0] relative;
  logic        [5:0] delay;
  logic signed [7:0] arrival;

  assign relative  = $signed(pi_code - pi_align);
  assign delay     = aux_phase_offset + pi_align;
  assign arrival   = 8'(relative) + $signed({2'b00, delay});
  assign error_run = {error_word[1:0], error_raw, error_older};

  assign error_paired = (arrival >= 8'sd56) ? error_run[19:4]
                      : (arrival < -8'sd8) ? error_run[15:0]
                      :                      error_run[17:2];

endmodule
