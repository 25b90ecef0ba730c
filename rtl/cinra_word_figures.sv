// ============================================================================
// cinra_word_figures.sv  ones densities and disagreements of one word
// ============================================================================
`timescale 1ps/1fs

module cinra_word_figures
  import cinra_pkg::*;
(
  input  logic        clk,
  input  logic [15:0] data,
  input  logic [15:0] error_raw,
  input  logic [15:0] error_paired,
  input  logic [19:0] error_run,
  output logic [3:0]  ones_data_e,
  output logic [3:0]  ones_data_o,
  output logic [3:0]  ones_aux_e,
  output logic [3:0]  ones_aux_o,
  output logic [3:0]  disagreements_e,
  output logic [3:0]  disagreements_o,
  output logic [2:0]  shift_clean
);

  // No reset, since the figures follow the word pipeline
  always_ff @(posedge clk) begin
    ones_data_e     <= ones_path(data, 1'b0);
    ones_data_o     <= ones_path(data, 1'b1);
    ones_aux_e      <= ones_path(error_raw, 1'b0);
    ones_aux_o      <= ones_path(error_raw, 1'b1);
    disagreements_e <= ones_path(data ^ error_paired, 1'b0);
    disagreements_o <= ones_path(data ^ error_paired, 1'b1);
    shift_clean     <= {data == error_run[19:4], data == error_run[17:2], data == error_run[15:0]};
  end

endmodule
