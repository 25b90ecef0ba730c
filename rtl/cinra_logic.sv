// ============================================================================
// cinra_logic.sv  receiver logic top
// ============================================================================
`timescale 1ps/1fs

module cinra_logic
  import cinra_pkg::*;
#(
  parameter int SETTLE_WORDS   = DEFAULT_SETTLE_WORDS,
  parameter int TRIM_WORDS     = DEFAULT_TRIM_WORDS,
  parameter int ALIGN_WORDS    = DEFAULT_ALIGN_WORDS,
  parameter int UPDATE_COUNT   = DEFAULT_UPDATE_COUNT,
  parameter int WINDOW_WORDS   = DEFAULT_WINDOW_WORDS,
  parameter int TRIM_TIMEOUT   = DEFAULT_TRIM_TIMEOUT,
  parameter int ALIGN_TIMEOUT  = DEFAULT_ALIGN_TIMEOUT,
  parameter int ADAPT_TIMEOUT  = DEFAULT_ADAPT_TIMEOUT,
  parameter int RETRIM_TIMEOUT = DEFAULT_RETRIM_TIMEOUT
) (
  input  logic        ck1g5,
  input  logic        rst_n,
  input  logic [3:0]  word_e,
  input  logic [3:0]  err_e,
  input  logic [3:0]  word_o,
  input  logic [3:0]  err_o,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [3:0]  ctle_code,
  output logic [5:0]  pi_code,
  output logic [5:0]  tap1_e,
  output logic [5:0]  tap1_o,
  output logic [5:0]  tap2_e,
  output logic [5:0]  tap2_o,
  output logic [7:0]  dac_de,
  output logic [7:0]  dac_do,
  output logic [7:0]  dac_ae,
  output logic [7:0]  dac_ao,
  output logic [1:0]  sel_e,
  output logic [1:0]  sel_o,
  output logic        cal_en,
  output logic [7:0]  status,
  output logic [15:0] prbs_word
);

  // --------------------------------------------------------------------------
  // Capture and word clock reset
  // --------------------------------------------------------------------------
  // ck750 drives no port. The benches reach the net inside, and the flow
  // finds its generated clock on the gate that drives it.

  (* keep *) wire ck750;
  logic [15:0]    data_word, error_word;

  cinra_capture u_capture (
    .ck1g5      (ck1g5),
    .rst_n      (rst_n),
    .word_e     (word_e),
    .err_e      (err_e),
    .word_o     (word_o),
    .err_o      (err_o),
    .ck750      (ck750),
    .data_word  (data_word),
    .error_word (error_word)
  );

  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ck750 or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------

  logic              run, manual, scan_start, prbs_resync;
  logic [3:0]        ctle_code_reg;
  logic [5:0]        aux_phase_offset, scan_phase;
  logic [7:0]        scan_level;
  logic [15:0]       scan_words, scan_count_e, scan_count_o, prbs_errors;
  logic [1:0]        prbs_mode;
  logic              scan_active;
  state_t            state;
  logic [3:0]        failures;
  logic              adapting, zero_taps, cal_en_code;
  logic [5:0]        pi_code_reg, pi_align;
  logic [5:0]        tap1_e_code, tap1_o_code, tap2_e_code, tap2_o_code;
  logic [7:0]        dac_de_code, dac_do_code, dac_ae_code, dac_ao_code;
  logic [7:0]        status_next;
  logic              ready, idle;
  logic [7:0]        scan_ae, scan_ao;

  // Icarus evaluates an enum compare in a port expression wrongly, so it is
  // named here
  assign ready       = state == READY;
  assign idle        = state == IDLE;
  assign status_next = {state, failures, ready};

  cinra_registers u_registers (
    .clk              (ck750),
    .rst_n            (reset_n),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .reg_we           (reg_we),
    .reg_rdata        (reg_rdata),
    .run              (run),
    .manual           (manual),
    .scan_start       (scan_start),
    .prbs_resync      (prbs_resync),
    .ctle_code        (ctle_code_reg),
    .aux_phase_offset (aux_phase_offset),
    .prbs_mode        (prbs_mode),
    .scan_phase       (scan_phase),
    .scan_level       (scan_level),
    .scan_words       (scan_words),
    .idle             (idle),
    .status           (status_next),
    .scan_active      (scan_active),
    .tap1_e           (tap1_e_code),
    .tap1_o           (tap1_o_code),
    .tap2_e           (tap2_e_code),
    .tap2_o           (tap2_o_code),
    .dac_de           (dac_de_code),
    .dac_do           (dac_do_code),
    .dac_ae           (dac_ae_code),
    .dac_ao           (dac_ao_code),
    .pi_code          (pi_code_reg),
    .pi_align         (pi_align),
    .sel_e            (sel_e),
    .sel_o            (sel_o),
    .cal_en           (cal_en_code),
    .prbs_errors      (prbs_errors),
    .scan_count_e     (scan_count_e),
    .scan_count_o     (scan_count_o)
  );

  // --------------------------------------------------------------------------
  // Error pairing and word figures
  // --------------------------------------------------------------------------

  logic [15:0] data_next, data, error_raw, error_paired;
  logic [19:0] error_run;
  logic [2:0]  shift_clean;
  logic [1:0]  history;
  logic [3:0]  ones_data_e, ones_data_o, ones_aux_e, ones_aux_o;
  logic [3:0]  disagreements_e, disagreements_o;

  cinra_pairing u_pairing (
    .clk              (ck750),
    .data_word        (data_word),
    .error_word       (error_word),
    .pi_code          (pi_code),
    .pi_align         (pi_align),
    .aux_phase_offset (aux_phase_offset),
    .data_next        (data_next),
    .data             (data),
    .error_raw        (error_raw),
    .error_paired     (error_paired),
    .error_run        (error_run),
    .history          (history)
  );

  cinra_word_figures u_figures (
    .clk           (ck750),
    .data          (data),
    .error_raw     (error_raw),
    .error_paired  (error_paired),
    .error_run     (error_run),
    .ones_data_e   (ones_data_e),
    .ones_data_o   (ones_data_o),
    .ones_aux_e    (ones_aux_e),
    .ones_aux_o    (ones_aux_o),
    .disagreements_e (disagreements_e),
    .disagreements_o (disagreements_o),
    .shift_clean     (shift_clean)
  );

  // --------------------------------------------------------------------------
  // SS-LMS and sequencer
  // --------------------------------------------------------------------------

  logic [2:0] step_up_e, step_down_e, step_up_o, step_down_o;

  cinra_sslms #(.ODD(0), .UPDATE_COUNT(UPDATE_COUNT)) u_sslms_e (
    .clk       (ck750),
    .enable    (adapting),
    .data      (data),
    .error     (error_paired),
    .history   (history),
    .step_up   (step_up_e),
    .step_down (step_down_e)
  );

  cinra_sslms #(.ODD(1), .UPDATE_COUNT(UPDATE_COUNT)) u_sslms_o (
    .clk       (ck750),
    .enable    (adapting),
    .data      (data),
    .error     (error_paired),
    .history   (history),
    .step_up   (step_up_o),
    .step_down (step_down_o)
  );

  cinra_sequencer #(
    .SETTLE_WORDS   (SETTLE_WORDS),
    .TRIM_WORDS     (TRIM_WORDS),
    .ALIGN_WORDS    (ALIGN_WORDS),
    .WINDOW_WORDS   (WINDOW_WORDS),
    .TRIM_TIMEOUT   (TRIM_TIMEOUT),
    .ALIGN_TIMEOUT  (ALIGN_TIMEOUT),
    .ADAPT_TIMEOUT  (ADAPT_TIMEOUT),
    .RETRIM_TIMEOUT (RETRIM_TIMEOUT)
  ) u_sequencer (
    .clk          (ck750),
    .rst_n        (reset_n),
    .run          (run),
    .manual       (manual),
    .host_we      (reg_we),
    .host_addr    (reg_addr),
    .host_wdata   (reg_wdata[7:0]),
    .scan_level   (scan_level),
    .ones_data_e  (ones_data_e),
    .ones_data_o  (ones_data_o),
    .ones_aux_e   (ones_aux_e),
    .ones_aux_o   (ones_aux_o),
    .shift_clean  (shift_clean),
    .step_up_e    (step_up_e),
    .step_down_e  (step_down_e),
    .step_up_o    (step_up_o),
    .step_down_o  (step_down_o),
    .state        (state),
    .failures     (failures),
    .adapting     (adapting),
    .zero_taps    (zero_taps),
    .cal_en       (cal_en_code),
    .pi_code      (pi_code_reg),
    .pi_align     (pi_align),
    .tap1_e       (tap1_e_code),
    .tap1_o       (tap1_o_code),
    .tap2_e       (tap2_e_code),
    .tap2_o       (tap2_o_code),
    .dac_de       (dac_de_code),
    .dac_do       (dac_do_code),
    .dac_ae       (dac_ae_code),
    .dac_ao       (dac_ao_code),
    .scan_ae      (scan_ae),
    .scan_ao      (scan_ao)
  );

  // --------------------------------------------------------------------------
  // PRBS and eye scan
  // --------------------------------------------------------------------------

  cinra_prbs_generator u_generator (
    .clk   (ck750),
    .rst_n (reset_n),
    .mode  (prbs_mode),
    .word  (prbs_word)
  );

  cinra_prbs_checker u_checker (
    .clk      (ck750),
    .rst_n    (reset_n),
    .mode     (prbs_mode),
    .resync   (prbs_resync),
    .received (data_next),
    .errors   (prbs_errors)
  );

  cinra_scan #(.SETTLE_WORDS(SETTLE_WORDS)) u_scan (
    .clk           (ck750),
    .rst_n         (reset_n),
    .ready         (ready),
    .start         (scan_start),
    .words           (scan_words),
    .disagreements_e (disagreements_e),
    .disagreements_o (disagreements_o),
    .active          (scan_active),
    .count_e         (scan_count_e),
    .count_o         (scan_count_o)
  );

  // --------------------------------------------------------------------------
  // Analog-facing outputs
  // --------------------------------------------------------------------------

  cinra_outputs u_outputs (
    .clk              (ck750),
    .rst_n            (reset_n),
    .ctle_code_in     (ctle_code_reg),
    .aux_phase_offset (aux_phase_offset),
    .pi_code_in       (pi_code_reg),
    .tap1_e_in        (tap1_e_code),
    .tap1_o_in        (tap1_o_code),
    .tap2_e_in        (tap2_e_code),
    .tap2_o_in        (tap2_o_code),
    .dac_de_in        (dac_de_code),
    .dac_do_in        (dac_do_code),
    .dac_ae_in        (dac_ae_code),
    .dac_ao_in        (dac_ao_code),
    .cal_en_in        (cal_en_code),
    .zero_taps        (zero_taps),
    .scan_active      (scan_active),
    .scan_phase       (scan_phase),
    .scan_ae          (scan_ae),
    .scan_ao          (scan_ao),
    .ctle_code        (ctle_code),
    .pi_code          (pi_code),
    .tap1_e           (tap1_e),
    .tap1_o           (tap1_o),
    .tap2_e           (tap2_e),
    .tap2_o           (tap2_o),
    .dac_de           (dac_de),
    .dac_do           (dac_do),
    .dac_ae           (dac_ae),
    .dac_ao           (dac_ao),
    .sel_e            (sel_e),
    .sel_o            (sel_o),
    .cal_en           (cal_en)
  );

  always_ff @(posedge ck750 or negedge reset_n)
    if (!reset_n) status <= '0;
    else          status <= status_next;

endmodule
