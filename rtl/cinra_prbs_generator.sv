// ============================================================================
// cinra_prbs_generator.sv  PRBS7 and PRBS31 words, bit 0 first
// ============================================================================
`timescale 1ps/1fs

module cinra_prbs_generator
  import cinra_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  mode,
  output logic [15:0] word
);

  logic [30:0] state;
  logic [15:0] next_word;

  assign next_word = prbs_next(state, mode == 2'd2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= '1;
      word  <= '0;
    end else if (mode == 2'd1 || mode == 2'd2) begin
      state <= {next_word, state[30:16]};
      word  <= next_word;
    end else begin
      word  <= '0;
    end
  end

endmodule
