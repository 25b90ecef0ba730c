// ============================================================================
// cinra_capture.sv  word capture, 8:16 step and ck750 divider
// ============================================================================
`timescale 1ps/1fs

module cinra_capture (
  input  logic        ck1g5,
  input  logic        rst_n,
  input  logic [3:0]  word_e,
  input  logic [3:0]  err_e,
  input  logic [3:0]  word_o,
  input  logic [3:0]  err_o,
  (* keep *)
  output wire         ck750,
  output logic [15:0] data_word,
  output logic [15:0] error_word
);

  // --------------------------------------------------------------------------
  // Reset release
  // --------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ck1g5 or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // Divider
  // --------------------------------------------------------------------------
  // divider is only the root of ck750. The flow declares the generated clock
  // on the gate that follows it, so the net is kept. word_phase toggles in
  // step and is the copy that logic may read.

  logic divider, word_phase;

  assign ck750 = divider;

  always_ff @(posedge ck1g5 or negedge reset_n)
    if (!reset_n) divider <= 1'b0;
    else          divider <= ~divider;

  always_ff @(posedge ck1g5 or negedge reset_n)
    if (!reset_n) word_phase <= 1'b0;
    else          word_phase <= ~word_phase;

  // --------------------------------------------------------------------------
  // Capture in serial order
  // --------------------------------------------------------------------------

  logic [7:0] data_byte,  error_byte;
  logic [7:0] data_first, error_first;

  // The capture and word registers have no reset, because they hold known
  // words before the word clock domain leaves its own reset.

  always_ff @(posedge ck1g5) begin
    for (int i = 0; i < 4; i++) begin
      data_byte[2 * i]      <= word_e[i];
      data_byte[2 * i + 1]  <= word_o[i];
      error_byte[2 * i]     <= err_e[i];
      error_byte[2 * i + 1] <= err_o[i];
    end
  end

  // --------------------------------------------------------------------------
  // 8:16 step
  // --------------------------------------------------------------------------
  // The 16-bit word is loaded on the edge where ck750 falls and holds for a
  // whole word clock. Its path into the word clock domain is one ck1g5
  // period long, so it must end in a register with no logic before it.

  always_ff @(posedge ck1g5) begin
    if (!word_phase) begin
      data_first  <= data_byte;
      error_first <= error_byte;
    end else begin
      data_word  <= {data_byte, data_first};
      error_word <= {error_byte, error_first};
    end
  end

endmodule
