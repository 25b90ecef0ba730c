// ============================================================================
// cinra_sequencer.sv  bring-up sequencer and trained code registers
// ============================================================================
`timescale 1ps/1fs

module cinra_sequencer
  import cinra_pkg::*;
#(
  parameter int SETTLE_WORDS   = 6,
  parameter int TRIM_WORDS     = 16,
  parameter int ALIGN_WORDS    = 8,
  parameter int WINDOW_WORDS   = 256,
  parameter int TRIM_TIMEOUT   = 4096,
  parameter int ALIGN_TIMEOUT  = 2048,
  parameter int ADAPT_TIMEOUT  = 40000,
  parameter int RETRIM_TIMEOUT = 4096
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              manual,

  // host writes
  input  logic              host_we,
  input  logic [5:0]        host_addr,
  input  logic [7:0]        host_wdata,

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
  output logic signed [6:0] tap1_e,
  output logic signed [6:0] tap1_o,
  output logic signed [6:0] tap2_e,
  output logic signed [6:0] tap2_o,
  output logic signed [8:0] dac_de,
  output logic signed [8:0] dac_do,
  output logic signed [8:0] dac_ae,
  output logic signed [8:0] dac_ao
);

  // --------------------------------------------------------------------------
  // Code registers
  // --------------------------------------------------------------------------
  // Index order: tap1_e, tap2_e, dac_ae, tap1_o, tap2_o, dac_ao, dac_de, dac_do.
  // The first six follow the SS-LMS step order of the even and odd paths.

  localparam int TAP1_E = 0, TAP2_E = 1, DAC_AE = 2, TAP1_O = 3, TAP2_O = 4, DAC_AO = 5;
  localparam int DAC_DE = 6, DAC_DO = 7;

  logic signed [8:0] code [8];

  function automatic logic signed [8:0] rail(input int n);
    return (n == TAP1_E || n == TAP2_E || n == TAP1_O || n == TAP2_O) ? 9'(TAP_RAIL) : 9'(DAC_RAIL);
  endfunction

  assign tap1_e = 7'(code[TAP1_E]);
  assign tap2_e = 7'(code[TAP2_E]);
  assign tap1_o = 7'(code[TAP1_O]);
  assign tap2_o = 7'(code[TAP2_O]);
  assign dac_ae = code[DAC_AE];
  assign dac_ao = code[DAC_AO];
  assign dac_de = code[DAC_DE];
  assign dac_do = code[DAC_DO];

  // --------------------------------------------------------------------------
  // Trim units: data e, data o, auxiliary e, auxiliary o
  // --------------------------------------------------------------------------

  logic              trim_start, retrim_start;
  logic              trim_accumulate, trim_evaluate;
  logic signed [8:0] trim_code [4];
  logic [3:0]        trim_done, trim_fail;
  logic [3:0]        trim_ones [4];
  logic signed [8:0] trim_start_code [4];

  assign trim_ones[0] = ones_data_e;
  assign trim_ones[1] = ones_data_o;
  assign trim_ones[2] = ones_aux_e;
  assign trim_ones[3] = ones_aux_o;

  assign trim_start_code[0] = retrim_start ? code[DAC_DE] : 9'sd0;
  assign trim_start_code[1] = retrim_start ? code[DAC_DO] : 9'sd0;
  assign trim_start_code[2] = 9'sd0;
  assign trim_start_code[3] = 9'sd0;

  genvar slicer;

  for (slicer = 0; slicer < 4; slicer++) begin : g_trim
    cinra_trim #(.COUNT_WORDS(TRIM_WORDS)) u_trim (
      .clk        (clk),
      .rst_n      (rst_n),
      .start      (trim_start || (retrim_start && slicer < 2)),
      .start_code (trim_start_code[slicer]),
      .accumulate (trim_accumulate),
      .ones       (trim_ones[slicer]),
      .evaluate   (trim_evaluate),
      .code       (trim_code[slicer]),
      .done       (trim_done[slicer]),
      .fail       (trim_fail[slicer])
    );
  end

  // --------------------------------------------------------------------------
  // Step timer: settle, then count
  // --------------------------------------------------------------------------

  localparam int PHASE_BITS = 8;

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
  // clean run in two.

  logic [63:0] clean;
  logic [2:0]  sweep_dirty;
  logic        searching, search_over;
  logic [6:0]  search_index;
  logic [6:0]  run_length, best_length;
  logic [5:0]  run_start, best_start;
  logic        search_hit;
  logic [6:0]  length_next;
  logic [5:0]  start_next;
  logic [5:0]  centre;

  assign search_hit  = clean[search_index[5:0]];
  assign length_next = (run_length == 7'd64) ? run_length : run_length + 7'd1;
  assign start_next  = (run_length == 7'd0) ? search_index[5:0] : run_start;
  assign centre      = best_start + 6'((best_length - 7'd1) >> 1);

  // --------------------------------------------------------------------------
  // Adaptation window
  // --------------------------------------------------------------------------

  // The window slides: it ends on every word clock and holds the last
  // WINDOW_WORDS of them. A code whose optimum lies on a whole code steps
  // only when noise moves it, so windows on fixed boundaries can miss every
  // one in which all six codes have stepped both ways.

  localparam int AGE_BITS = $clog2(WINDOW_WORDS);

  logic [5:0]          up, down;
  logic signed [8:0]   low [6], high [6];
  logic [AGE_BITS-1:0] since_up [6], since_down [6];
  logic [5:0]          went_up, went_down;
  logic [5:0]          spread, railed;
  logic [8:0]          window;
  logic                settled_window;

  assign up   = {step_up_o, step_up_e};
  assign down = {step_down_o, step_down_e};

  logic signed [8:0] top [6], bottom [6];

  always_comb begin
    for (int n = 0; n < 6; n++) begin
      top[n]    = (code[n] > high[n]) ? code[n] : high[n];
      bottom[n] = (code[n] < low[n])  ? code[n] : low[n];
      spread[n] = (top[n] - bottom[n]) > 9'sd2;
      railed[n] = code[n] >= rail(n) || code[n] <= -rail(n);
      went_up[n]   = up[n] || since_up[n] < AGE_BITS'(WINDOW_WORDS - 1);
      went_down[n] = down[n] || since_down[n] < AGE_BITS'(WINDOW_WORDS - 1);
    end
  end

  assign settled_window = window == 9'(WINDOW_WORDS - 1) && spread == '0
                          && went_up == '1 && went_down == '1;

  assign adapting  = state == ADAPT && phase >= PHASE_BITS'(SETTLE_WORDS);
  assign zero_taps = state == RETRIM;

  // --------------------------------------------------------------------------
  // State machine
  // --------------------------------------------------------------------------

  logic host_codes;

  assign host_codes = state == IDLE && host_we;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      failures     <= '0;
      cal_en       <= 1'b1;
      pi_code      <= '0;
      pi_align     <= '0;
      for (int n = 0; n < 8; n++)
        code[n] <= '0;
      phase        <= '0;
      state_words  <= '0;
      trim_start   <= 1'b0;
      retrim_start <= 1'b0;
      clean        <= '0;
      sweep_dirty  <= '0;
      searching    <= 1'b0;
      search_over  <= 1'b0;
      search_index <= '0;
      run_length   <= '0;
      run_start    <= '0;
      best_length  <= '0;
      best_start   <= '0;
      for (int n = 0; n < 6; n++) begin
        low[n]        <= '0;
        high[n]       <= '0;
        since_up[n]   <= '1;
        since_down[n] <= '1;
      end
      window       <= '0;
    end else begin
      trim_start   <= 1'b0;
      retrim_start <= 1'b0;
      state_words  <= (state_words == 16'hFFFF) ? state_words : state_words + 16'd1;

      if (state != IDLE && (!run || manual)) begin
        state <= IDLE;
      end else begin
        case (state)

          // host access and start
          IDLE: begin
            if (host_codes) begin
              case (host_addr)
                ADDR_TAP1_E:  code[TAP1_E] <= 9'(tap_code(host_wdata[5:0]));
                ADDR_TAP1_O:  code[TAP1_O] <= 9'(tap_code(host_wdata[5:0]));
                ADDR_TAP2_E:  code[TAP2_E] <= 9'(tap_code(host_wdata[5:0]));
                ADDR_TAP2_O:  code[TAP2_O] <= 9'(tap_code(host_wdata[5:0]));
                ADDR_DAC_DE:  code[DAC_DE] <= dac_code(host_wdata[7:0]);
                ADDR_DAC_DO:  code[DAC_DO] <= dac_code(host_wdata[7:0]);
                ADDR_DAC_AE:  code[DAC_AE] <= dac_code(host_wdata[7:0]);
                ADDR_DAC_AO:  code[DAC_AO] <= dac_code(host_wdata[7:0]);
                ADDR_PI_CODE: pi_code      <= host_wdata[5:0];
                ADDR_CAL_EN:  if (manual) cal_en <= host_wdata[0];
                default: ;
              endcase
            end
            if (run && !manual) begin
              state       <= TRIM;
              failures    <= '0;
              cal_en      <= 1'b1;
              pi_code     <= '0;
              pi_align    <= '0;
              for (int n = 0; n < 8; n++)
                code[n] <= '0;
              phase       <= '0;
              state_words <= '0;
              trim_start  <= 1'b1;
            end
          end

          // offset trim of all four slicers
          TRIM: begin
            phase <= evaluating ? '0 : phase + 1'b1;
            if (!trim_start) begin
              code[DAC_DE] <= trim_code[0];
              code[DAC_DO] <= trim_code[1];
              code[DAC_AE] <= trim_code[2];
              code[DAC_AO] <= trim_code[3];
            end
            if (!trim_start && (trim_fail != '0 || state_words >= 16'(TRIM_TIMEOUT))) begin
              state       <= FAILED;
              failures[0] <= 1'b1;
            end else if (!trim_start && trim_done == '1) begin
              state       <= ALIGN;
              cal_en      <= 1'b0;
              pi_code     <= '0;
              phase       <= '0;
              state_words <= '0;
              clean       <= '0;
              sweep_dirty <= '0;
              searching   <= 1'b0;
            end
          end

          // auxiliary phase against the data slicers
          ALIGN: begin
            if (!searching) begin
              phase <= evaluating ? '0 : phase + 1'b1;
              if (counting)
                sweep_dirty <= sweep_dirty | ~shift_clean;
              if (evaluating) begin
                clean[pi_code] <= sweep_dirty != '1;
                sweep_dirty    <= '0;
                if (pi_code == 6'd63) begin
                  searching    <= 1'b1;
                  search_over  <= 1'b0;
                  search_index <= '0;
                  run_length   <= '0;
                  run_start    <= '0;
                  best_length  <= '0;
                  best_start   <= '0;
                end else begin
                  pi_code <= pi_code + 6'd1;
                end
              end
            end else if (search_over) begin
              if (best_length == '0) begin
                state       <= FAILED;
                failures[1] <= 1'b1;
              end else begin
                state       <= ADAPT;
                pi_code     <= centre;
                pi_align    <= centre;
                phase       <= '0;
                state_words <= '0;
                window      <= '0;
                for (int n = 0; n < 6; n++) begin
                  low[n]        <= code[n];
                  high[n]       <= code[n];
                  since_up[n]   <= '1;
                  since_down[n] <= '1;
                end
              end
            end else begin
              if (search_hit) begin
                run_length <= length_next;
                run_start  <= start_next;
                if (length_next > best_length) begin
                  best_length <= length_next;
                  best_start  <= start_next;
                end
              end else begin
                run_length <= '0;
              end
              search_index <= search_index + 7'd1;
              search_over  <= search_index == 7'd127;
            end
            if (state_words >= 16'(ALIGN_TIMEOUT)) begin
              state       <= FAILED;
              failures[1] <= 1'b1;
            end
          end

          // SS-LMS on both taps and the auxiliary level of each path
          ADAPT: begin
            if (!adapting)
              phase <= phase + 1'b1;
            if (adapting) begin
              for (int n = 0; n < 6; n++) begin
                if (up[n] && code[n] < rail(n))
                  code[n] <= code[n] + 9'sd1;
                else if (down[n] && code[n] > -rail(n))
                  code[n] <= code[n] - 9'sd1;
              end
              for (int n = 0; n < 6; n++) begin
                if (up[n])
                  since_up[n] <= '0;
                else if (since_up[n] != '1)
                  since_up[n] <= since_up[n] + 1'b1;
                if (down[n])
                  since_down[n] <= '0;
                else if (since_down[n] != '1)
                  since_down[n] <= since_down[n] + 1'b1;
              end
              // span since the last excursion, never shorter than the window
              if (spread != '0) begin
                window <= '0;
                for (int n = 0; n < 6; n++) begin
                  low[n]  <= code[n];
                  high[n] <= code[n];
                end
              end else begin
                if (window != 9'(WINDOW_WORDS - 1))
                  window <= window + 9'd1;
                for (int n = 0; n < 6; n++) begin
                  if (code[n] < low[n])  low[n]  <= code[n];
                  if (code[n] > high[n]) high[n] <= code[n];
                end
              end
            end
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
            if (!retrim_start) begin
              code[DAC_DE] <= trim_code[0];
              code[DAC_DO] <= trim_code[1];
            end
            if (!retrim_start && (trim_fail[1:0] != '0 || state_words >= 16'(RETRIM_TIMEOUT))) begin
              state       <= FAILED;
              failures[3] <= 1'b1;
            end else if (!retrim_start && trim_done[1:0] == '1) begin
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

endmodule
