// ============================================================================
// cinra_sequencer.sv  bring-up sequencer and trained code registers
// ============================================================================
`timescale 1ps/1fs

module cinra_sequencer
  import cinra_pkg::*;
#(
  parameter int SETTLE_WORDS   = DEFAULT_SETTLE_WORDS,
  parameter int TRIM_WORDS     = DEFAULT_TRIM_WORDS,
  parameter int ALIGN_WORDS    = DEFAULT_ALIGN_WORDS,
  parameter int WINDOW_WORDS   = DEFAULT_WINDOW_WORDS,
  parameter int TRIM_TIMEOUT   = DEFAULT_TRIM_TIMEOUT,
  parameter int ALIGN_TIMEOUT  = DEFAULT_ALIGN_TIMEOUT,
  parameter int ADAPT_TIMEOUT  = DEFAULT_ADAPT_TIMEOUT,
  parameter int RETRIM_TIMEOUT = DEFAULT_RETRIM_TIMEOUT
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              manual,

  // host writes
  input  logic              host_we,
  input  logic [5:0]        host_addr,
  input  logic [7:0]        host_wdata,
  input  logic [7:0]        scan_level,

  // word figures
  input  logic [3:0]        ones_data_e,
  input  logic [3:0]        ones_data_o,
  input  logic [3:0]        ones_aux_e,
  input  logic [3:0]        ones_aux_o,
  input  logic [2:0]        shift_clean,
  input  logic [2:0]        step_up_e,
  input  logic [2:0]        step_down_e,
  input  logic [2:0]        step_up_o,
  input  logic [2:0]        step_down_o,

  // state and codes
  output state_t            state,
  output logic [3:0]        failures,
  output logic              adapting,
  output logic              zero_taps,
  output logic              cal_en,
  output logic [5:0]        pi_code,
  output logic [5:0]        pi_align,
  output logic [5:0]        tap1_e,
  output logic [5:0]        tap1_o,
  output logic [5:0]        tap2_e,
  output logic [5:0]        tap2_o,
  output logic [7:0]        dac_de,
  output logic [7:0]        dac_do,
  output logic [7:0]        dac_ae,
  output logic [7:0]        dac_ao,
  output logic [7:0]        scan_ae,
  output logic [7:0]        scan_ao
);

  // --------------------------------------------------------------------------
  // Code registers
  // --------------------------------------------------------------------------
  // Index order: tap1_e, tap2_e, dac_ae, tap1_o, tap2_o, dac_ao, dac_de, dac_do.
  // The first six follow the SS-LMS step order of the even and odd paths.

  localparam int TAP1_E = 0, TAP2_E = 1, DAC_AE = 2, TAP1_O = 3, TAP2_O = 4, DAC_AO = 5;
  localparam int DAC_DE = 6, DAC_DO = 7;
  localparam logic [7:0] TAPS = 8'b0001_1011;

  // The codes are held in sign and magnitude, as they leave, with zero
  // always positive. A tap code keeps magnitude bits 6 and 5 at zero.

  logic [7:0] code [8];

  function automatic logic [7:0] stepped(input logic [7:0] word, input logic upward);
    logic       grow;
    logic [6:0] magnitude;
    grow      = upward ? !word[7] : (word[7] || word[6:0] == '0);
    magnitude = grow ? word[6:0] + 7'd1 : word[6:0] - 7'd1;
    return {upward ? (word[7] && magnitude != '0) : grow, magnitude};
  endfunction

  assign tap1_e = {code[TAP1_E][7], code[TAP1_E][4:0]};
  assign tap2_e = {code[TAP2_E][7], code[TAP2_E][4:0]};
  assign tap1_o = {code[TAP1_O][7], code[TAP1_O][4:0]};
  assign tap2_o = {code[TAP2_O][7], code[TAP2_O][4:0]};
  assign dac_ae = code[DAC_AE];
  assign dac_ao = code[DAC_AO];
  assign dac_de = code[DAC_DE];
  assign dac_do = code[DAC_DO];

  // --------------------------------------------------------------------------
  // Trim units: data e, data o, auxiliary e, auxiliary o
  // --------------------------------------------------------------------------

  logic       trim_start, retrim_start;
  logic       trim_accumulate, trim_evaluate;
  logic [3:0] trim_up, trim_down, trim_done, trim_fail;
  logic [3:0] trim_ones [4];
  logic [7:0] trim_codes [4];
  logic       trim_settled;

  assign trim_codes[0] = code[DAC_DE];
  assign trim_codes[1] = code[DAC_DO];
  assign trim_codes[2] = code[DAC_AE];
  assign trim_codes[3] = code[DAC_AO];

  assign trim_ones[0] = ones_data_e;
  assign trim_ones[1] = ones_data_o;
  assign trim_ones[2] = ones_aux_e;
  assign trim_ones[3] = ones_aux_o;

  // A trim unit raises done with its last step, which lands a word clock
  // later, so the state waits for the steps to clear.
  assign trim_settled = trim_up == '0 && trim_down == '0;

  genvar slicer;

  for (slicer = 0; slicer < 4; slicer++) begin : g_trim
    cinra_trim #(.COUNT_WORDS(TRIM_WORDS)) u_trim (
      .clk        (clk),
      .rst_n      (rst_n),
      .start      (trim_start || (retrim_start && slicer < 2)),
      .code       (trim_codes[slicer]),
      .accumulate (trim_accumulate),
      .ones       (trim_ones[slicer]),
      .evaluate   (trim_evaluate),
      .step_up    (trim_up[slicer]),
      .step_down  (trim_down[slicer]),
      .done       (trim_done[slicer]),
      .fail       (trim_fail[slicer])
    );
  end

  // --------------------------------------------------------------------------
  // Scan codes
  // --------------------------------------------------------------------------
  // Each auxiliary slicer scans at scan_level plus the code that the trim
  // state left for it, so both paths scan the same level. The two codes
  // share one adder on alternate word clocks, the sum first and its sign and
  // magnitude a word clock later, so a new scan_level reaches both within
  // three word clocks, well inside the SETTLE_WORDS that a scan skips. Only
  // the alternation is reset, and the sum and the codes follow it.

  logic signed [8:0] trim_ae, trim_ao, scan_sum;
  logic              scan_odd, sum_odd;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scan_odd <= 1'b0;
      sum_odd  <= 1'b0;
    end else begin
      scan_odd <= !scan_odd;
      sum_odd  <= scan_odd;
    end
  end

  always_ff @(posedge clk) begin
    scan_sum <= dac_clip(10'(dac_code(scan_level)) + 10'(scan_odd ? trim_ao : trim_ae));
    if (sum_odd)
      scan_ao <= dac_word(scan_sum);
    else
      scan_ae <= dac_word(scan_sum);
  end

  // --------------------------------------------------------------------------
  // Step timer: settle, then count
  // --------------------------------------------------------------------------

  localparam int COUNT_MOST = TRIM_WORDS > ALIGN_WORDS ? TRIM_WORDS : ALIGN_WORDS;
  localparam int PHASE_BITS = $clog2(SETTLE_WORDS + COUNT_MOST + 1);

  logic [PHASE_BITS-1:0] phase;
  logic [15:0]           state_words;
  logic [PHASE_BITS-1:0] count_words;
  logic                  counting, evaluating;

  assign count_words  = (state == ALIGN) ? PHASE_BITS'(ALIGN_WORDS) : PHASE_BITS'(TRIM_WORDS);
  assign counting     = phase >= PHASE_BITS'(SETTLE_WORDS) && phase < PHASE_BITS'(SETTLE_WORDS) + count_words;
  assign evaluating   = phase == PHASE_BITS'(SETTLE_WORDS) + count_words;

  assign trim_accumulate = (state == TRIM || state == RETRIM) && counting;
  assign trim_evaluate   = (state == TRIM || state == RETRIM) && evaluating;

  // --------------------------------------------------------------------------
  // Alignment sweep and search
  // --------------------------------------------------------------------------
  // A code is clean when the auxiliary bits match the data bits under one of
  // the three error-stream shifts for its whole count. The shift formula is
  // not used here, because before align it has no pi_align to refer to and
  // can pick the wrong shift for up to half of the codes, which cuts the
  // clean run in two. The longest run is tracked as the codes are swept,
  // and a run that ends at code 63 is joined to the run that began at code 0
  // once the sweep is over, which gives the circular run with no stored flags.

  logic [2:0]  sweep_dirty;
  logic        sweep_hit;
  logic        searching, search_over;
  logic [6:0]  run_length, best_length;
  logic [5:0]  run_start, best_start;
  logic [6:0]  length_next;
  logic [5:0]  start_next;
  logic        first_open;
  logic [5:0]  first_length;
  logic [6:0]  joined_length;
  logic [5:0]  centre;

  assign sweep_hit     = sweep_dirty != '1;
  assign length_next   = run_length + 7'd1;
  assign start_next    = (run_length == 7'd0) ? pi_code : run_start;
  assign joined_length = run_length + 7'(first_length);
  assign centre        = best_start + 6'((best_length - 7'd1) >> 1);

  // --------------------------------------------------------------------------
  // Adaptation window
  // --------------------------------------------------------------------------
  // Each code keeps its place above the lowest code of the span and the
  // width of the span, both within two codes. A step that widens any span to
  // three codes starts the span of every code again and restarts the window.

  localparam int QUARTER_BITS = $clog2(WINDOW_WORDS / 4);

  logic [5:0]              up, down;
  logic [5:0]              moved_up, moved_down, railed;
  logic [1:0]              place [6], width [6];
  logic [1:0]              place_next [6], width_next [6];
  logic [5:0]              over;
  logic [8:0]              window;
  logic                    quarter_end;
  logic [4:0]              recent_up [6], recent_down [6];
  logic [5:0]              went_up, went_down;
  logic                    settled_window;

  assign up   = {step_up_o, step_up_e};
  assign down = {step_down_o, step_down_e};

  // Codes only move by one, so a code at its rail is equal to it.
  always_comb begin
    for (int n = 0; n < 6; n++) begin
      railed[n]     = code[n][6:0] == (TAPS[n] ? 7'(TAP_RAIL) : 7'(DAC_RAIL));
      moved_up[n]   = up[n] && !(railed[n] && !code[n][7]);
      moved_down[n] = !up[n] && down[n] && !(railed[n] && code[n][7]);

      place_next[n] = place[n];
      width_next[n] = width[n];
      if (moved_up[n]) begin
        place_next[n] = place[n] + 2'd1;
        if (place[n] == width[n])
          width_next[n] = width[n] + 2'd1;
      end else if (moved_down[n]) begin
        if (place[n] == 2'd0)
          width_next[n] = width[n] + 2'd1;
        else
          place_next[n] = place[n] - 2'd1;
      end
      over[n] = width_next[n] == 2'd3;
    end
  end

  // The window slides. A step is remembered for the quarter of the window
  // in which it fell and the four quarters after it, so a code has stepped
  // both ways within the last four to five quarters. Windows on fixed
  // boundaries miss too many of the codes whose optimum lies on a whole
  // code, which step only when noise moves them.

  assign quarter_end = state_words[QUARTER_BITS-1:0] == '1;

  always_comb begin
    for (int n = 0; n < 6; n++) begin
      went_up[n]   = up[n] || recent_up[n] != '0;
      went_down[n] = down[n] || recent_down[n] != '0;
    end
  end

  assign settled_window = window == 9'(WINDOW_WORDS - 1) && over == '0
                          && went_up == '1 && went_down == '1;

  assign adapting  = state == ADAPT && phase >= PHASE_BITS'(SETTLE_WORDS);
  assign zero_taps = state == RETRIM;

  // --------------------------------------------------------------------------
  // Code steps
  // --------------------------------------------------------------------------

  logic [7:0] code_up, code_down;

  always_comb begin
    code_up   = {2'b00, adapting ? moved_up : 6'd0};
    code_down = {2'b00, adapting ? moved_down : 6'd0};
    if (state == TRIM || state == RETRIM) begin
      {code_up[DAC_AO], code_up[DAC_AE], code_up[DAC_DO], code_up[DAC_DE]}         = trim_up;
      {code_down[DAC_AO], code_down[DAC_AE], code_down[DAC_DO], code_down[DAC_DE]} = trim_down;
    end
  end

  // --------------------------------------------------------------------------
  // State machine
  // --------------------------------------------------------------------------

  logic       host_codes, leave, begin_run;
  logic       align_found, align_fail;
  logic [7:0] host_tap, host_dac;

  assign host_codes  = state == IDLE && host_we;
  assign host_tap    = {host_wdata[5] && host_wdata[4:0] != '0, 2'b00, host_wdata[4:0]};
  assign host_dac    = {host_wdata[7] && host_wdata[6:0] != '0, host_wdata[6:0]};
  assign leave       = state != IDLE && (!run || manual);
  assign begin_run   = state == IDLE && run && !manual;
  assign align_found = state == ALIGN && search_over && best_length != '0;
  assign align_fail  = state == ALIGN && search_over && best_length == '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      failures     <= '0;
      cal_en       <= 1'b1;
      pi_code      <= '0;
      pi_align     <= '0;
      phase        <= '0;
      state_words  <= '0;
      trim_start   <= 1'b0;
      retrim_start <= 1'b0;
      trim_ae      <= '0;
      trim_ao      <= '0;
    end else begin
      trim_start   <= 1'b0;
      retrim_start <= 1'b0;
      state_words  <= state_words + 16'd1;

      if (leave) begin
        state <= IDLE;
      end else begin
        case (state)

          // host access and start
          IDLE: begin
            if (host_codes && host_addr == ADDR_PI_CODE)
              pi_code <= host_wdata[5:0];
            if (host_codes && host_addr == ADDR_CAL_EN && manual)
              cal_en <= host_wdata[0];
            if (begin_run) begin
              state       <= TRIM;
              failures    <= '0;
              cal_en      <= 1'b1;
              pi_code     <= '0;
              pi_align    <= '0;
              phase       <= '0;
              state_words <= '0;
              trim_start  <= 1'b1;
            end
          end

          // offset trim of all four slicers
          TRIM: begin
            phase <= evaluating ? '0 : phase + 1'b1;
            if (!trim_start && (trim_fail != '0 || state_words >= 16'(TRIM_TIMEOUT))) begin
              state       <= FAILED;
              failures[0] <= 1'b1;
            end else if (!trim_start && trim_done == '1 && trim_settled) begin
              state       <= ALIGN;
              trim_ae     <= dac_code(code[DAC_AE]);
              trim_ao     <= dac_code(code[DAC_AO]);
              cal_en      <= 1'b0;
              pi_code     <= '0;
              phase       <= '0;
              state_words <= '0;
            end
          end

          // auxiliary phase against the data slicers
          ALIGN: begin
            if (!searching) begin
              phase <= evaluating ? '0 : phase + 1'b1;
              if (evaluating && pi_code != 6'd63)
                pi_code <= pi_code + 6'd1;
            end
            if (align_fail || state_words >= 16'(ALIGN_TIMEOUT)) begin
              state       <= FAILED;
              failures[1] <= 1'b1;
            end else if (align_found) begin
              state       <= ADAPT;
              pi_code     <= centre;
              pi_align    <= centre;
              phase       <= '0;
              state_words <= '0;
            end
          end

          // SS-LMS on both taps and the auxiliary level of each path
          ADAPT: begin
            if (!adapting)
              phase <= phase + 1'b1;
            if (railed != '0 || state_words >= 16'(ADAPT_TIMEOUT)) begin
              state       <= FAILED;
              failures[2] <= 1'b1;
            end else if (adapting && settled_window) begin
              state        <= RETRIM;
              cal_en       <= 1'b1;
              phase        <= '0;
              state_words  <= '0;
              retrim_start <= 1'b1;
            end
          end

          // data slicers again, with the auxiliary slicers at their levels
          RETRIM: begin
            phase <= evaluating ? '0 : phase + 1'b1;
            if (!retrim_start && (trim_fail[1:0] != '0 || state_words >= 16'(RETRIM_TIMEOUT))) begin
              state       <= FAILED;
              failures[3] <= 1'b1;
            end else if (!retrim_start && trim_done[1:0] == '1 && trim_settled) begin
              state  <= READY;
              cal_en <= 1'b0;
            end
          end

          READY:   ;
          FAILED:  ;
          default: state <= IDLE;
        endcase
      end
    end
  end

  // --------------------------------------------------------------------------
  // Code registers
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int n = 0; n < 8; n++)
        code[n] <= '0;
    end else if (begin_run) begin
      for (int n = 0; n < 8; n++)
        code[n] <= '0;
    end else if (host_codes) begin
      case (host_addr)
        ADDR_TAP1_E: code[TAP1_E] <= host_tap;
        ADDR_TAP1_O: code[TAP1_O] <= host_tap;
        ADDR_TAP2_E: code[TAP2_E] <= host_tap;
        ADDR_TAP2_O: code[TAP2_O] <= host_tap;
        ADDR_DAC_DE: code[DAC_DE] <= host_dac;
        ADDR_DAC_DO: code[DAC_DO] <= host_dac;
        ADDR_DAC_AE: code[DAC_AE] <= host_dac;
        ADDR_DAC_AO: code[DAC_AO] <= host_dac;
        default: ;
      endcase
    end else if (!leave) begin
      for (int n = 0; n < 8; n++)
        if (code_up[n] || code_down[n])
          code[n] <= stepped(code[n], code_up[n]) & (TAPS[n] ? 8'h9F : 8'hFF);
    end
  end

  // --------------------------------------------------------------------------
  // Sweep search registers
  // --------------------------------------------------------------------------
  // The search registers have no reset, because they are cleared in every
  // state but align. The starts are loaded before they are read.

  always_ff @(posedge clk) begin
    if (state != ALIGN) begin
      sweep_dirty  <= '0;
      searching    <= 1'b0;
      search_over  <= 1'b0;
      run_length   <= '0;
      best_length  <= '0;
      first_open   <= 1'b1;
      first_length <= '0;
    end else if (!searching) begin
      if (counting)
        sweep_dirty <= sweep_dirty | ~shift_clean;
      if (evaluating) begin
        sweep_dirty <= '0;
        if (sweep_hit) begin
          run_length <= length_next;
          run_start  <= start_next;
          if (length_next > best_length) begin
            best_length <= length_next;
            best_start  <= start_next;
          end
        end else begin
          run_length <= '0;
          if (first_open) begin
            first_open   <= 1'b0;
            first_length <= 6'(run_length);
          end
        end
        if (pi_code == 6'd63)
          searching <= 1'b1;
      end
    end else if (!search_over) begin
      search_over <= 1'b1;
      if (!first_open && run_length != '0 && joined_length > best_length) begin
        best_length <= joined_length;
        best_start  <= run_start;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Adaptation window registers
  // --------------------------------------------------------------------------
  // They are cleared whenever SS-LMS is not running, so each adapt starts
  // with no span and no step remembered, and they need no reset.

  always_ff @(posedge clk) begin
    if (!adapting) begin
      window <= '0;
      for (int n = 0; n < 6; n++) begin
        place[n]       <= '0;
        width[n]       <= '0;
        recent_up[n]   <= '0;
        recent_down[n] <= '0;
      end
    end else begin
      for (int n = 0; n < 6; n++) begin
        if (quarter_end) begin
          recent_up[n]   <= {recent_up[n][3:1], recent_up[n][0] || up[n], 1'b0};
          recent_down[n] <= {recent_down[n][3:1], recent_down[n][0] || down[n], 1'b0};
        end else begin
          recent_up[n][0]   <= recent_up[n][0] || up[n];
          recent_down[n][0] <= recent_down[n][0] || down[n];
        end
      end
      if (over != '0) begin
        window <= '0;
        for (int n = 0; n < 6; n++) begin
          place[n] <= '0;
          width[n] <= '0;
        end
      end else begin
        if (window != 9'(WINDOW_WORDS - 1))
          window <= window + 9'd1;
        for (int n = 0; n < 6; n++) begin
          place[n] <= place_next[n];
          width[n] <= width_next[n];
        end
      end
    end
  end

endmodule
