// ============================================================================
// cinra_sel.sv  auxiliary retiming edge from the phase code
// ============================================================================
`timescale 1ps/1fs

module cinra_sel (
  input  logic [5:0] pi_code,
  input  logic [5:0] aux_phase_offset,
  output logic [1:0] sel
);

  logic [2:0] octant;

  assign octant = 3'((pi_code + aux_phase_offset) >> 3);

  // edge farthest from the auxiliary decision, in eighths of the period
  always_comb begin
    case (octant)
      3'd7, 3'd0: sel = 2'd2;
      3'd1, 3'd2: sel = 2'd3;
      3'd3, 3'd4: sel = 2'd0;
      default:    sel = 2'd1;
    endcase
  end

endmodule
