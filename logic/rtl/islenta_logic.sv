// Islenta logic on the 125 MHz word clock.
`timescale 1ns / 1ps

module islenta_logic
  import islenta_regs_pkg::*;
(
  input  logic         clk_i,
  input  logic         rst_ni,

  // APB
  input  logic         psel_i,
  input  logic         penable_i,
  input  logic         pwrite_i,
  input  logic [7:0]   paddr_i,
  input  logic [31:0]  pwdata_i,
  output logic [31:0]  prdata_o,
  output logic         pready_o,
  output logic         pslverr_o,

  // deserialiser words
  input  logic [383:0] word_i,

  // slice controls
  output logic [14:0]  dac0_u_o,
  output logic [3:0]   dac0_b_o,
  output logic [14:0]  dac1_u_o,
  output logic [3:0]   dac1_b_o,
  output logic [14:0]  dac2_u_o,
  output logic [3:0]   dac2_b_o,
  output logic [1:0]   ctle_code_o,
  output logic         trim_short_o
);

  logic              start;
  logic              search;
  logic              manual_lock;
  logic              manual_trim_short;
  logic [2:0][7:0]   dac;
  logic [23:0]       to_trim, to_align, to_wait, to_search, to_check;
  logic [23:0]       search_wait;
  logic [7:0]        settle_words, search_words, trim_words;
  logic [7:0]        min_span;

  logic [2:0]        dac_set;
  logic [2:0][7:0]   dac_code;
  logic              sequence_lock;
  logic [1:0]        shift;
  logic              busy;
  state_e            state;
  cause_e            cause;
  state_e            cause_state;
  logic [1:0]        cause_slicer;
  logic [2:0][7:0]   trim;
  logic [2:0][7:0]   span_low, span_high;
  logic [2:0][15:0]  check_errors;

  logic [2:0][127:0] therm;
  logic              locked;
  logic              trial_done;
  logic [2:0][7:0]   ones;
  logic [2:0][7:0]   errors;
  logic [15:0]       locks;
  logic [9:0]        trial_errors, trial_ones, trial_bubbles;

  apb_regs u_apb_regs (
    .clk_i,
    .rst_ni,
    .psel_i,
    .penable_i,
    .pwrite_i,
    .paddr_i,
    .pwdata_i,
    .prdata_o,
    .pready_o,
    .pslverr_o,
    .start_o         (start),
    .search_o        (search),
    .lock_o          (manual_lock),
    .trim_short_o    (manual_trim_short),
    .dac_o           (dac),
    .ctle_code_o,
    .to_trim_o       (to_trim),
    .to_align_o      (to_align),
    .to_wait_o       (to_wait),
    .to_search_o     (to_search),
    .to_check_o      (to_check),
    .search_wait_o   (search_wait),
    .settle_words_o  (settle_words),
    .search_words_o  (search_words),
    .trim_words_o    (trim_words),
    .min_span_o      (min_span),
    .dac_set_i       (dac_set),
    .dac_code_i      (dac_code),
    .busy_i          (busy),
    .state_i         (state),
    .locked_i        (locked),
    .shift_i         (shift),
    .cause_i         (cause),
    .cause_state_i   (cause_state),
    .cause_slicer_i  (cause_slicer),
    .trim_i          (trim),
    .span_low_i      (span_low),
    .span_high_i     (span_high),
    .check_errors_i  (check_errors),
    .locks_i         (locks),
    .trial_errors_i  (trial_errors),
    .trial_ones_i    (trial_ones),
    .trial_bubbles_i (trial_bubbles)
  );

  // DECODERS
  thr_decode #(.ResetCode(Dac0CodeReset)) u_thr_decode0 (
    .clk_i,
    .rst_ni,
    .code_i (dac[0]),
    .u_o    (dac0_u_o),
    .b_o    (dac0_b_o)
  );

  thr_decode #(.ResetCode(Dac1CodeReset)) u_thr_decode1 (
    .clk_i,
    .rst_ni,
    .code_i (dac[1]),
    .u_o    (dac1_u_o),
    .b_o    (dac1_b_o)
  );

  thr_decode #(.ResetCode(Dac2CodeReset)) u_thr_decode2 (
    .clk_i,
    .rst_ni,
    .code_i (dac[2]),
    .u_o    (dac2_u_o),
    .b_o    (dac2_b_o)
  );

  // DATA PATH
  word_align u_word_align (
    .clk_i,
    .rst_ni,
    .word_i,
    .shift_i (shift),
    .therm_o (therm)
  );

  prbs7_check u_prbs7_check (
    .clk_i,
    .rst_ni,
    .therm_i         (therm),
    .lock_i          (sequence_lock || manual_lock),
    .clear_i         (start),
    .locked_o        (locked),
    .trial_done_o    (trial_done),
    .ones_o          (ones),
    .errors_o        (errors),
    .trial_errors_o  (trial_errors),
    .trial_ones_o    (trial_ones),
    .trial_bubbles_o (trial_bubbles),
    .locks_o         (locks)
  );

  // SEQUENCER
  bringup_seq u_bringup_seq (
    .clk_i,
    .rst_ni,
    .start_i         (start),
    .search_i        (search),
    .trim_short_i    (manual_trim_short),
    .to_trim_i       (to_trim),
    .to_align_i      (to_align),
    .to_wait_i       (to_wait),
    .to_search_i     (to_search),
    .to_check_i      (to_check),
    .search_wait_i   (search_wait),
    .settle_words_i  (settle_words),
    .search_words_i  (search_words),
    .trim_words_i    (trim_words),
    .min_span_i      (min_span),
    .dac_i           (dac),
    .dac_set_o       (dac_set),
    .dac_code_o      (dac_code),
    .locked_i        (locked),
    .trial_done_i    (trial_done),
    .ones_i          (ones),
    .errors_i        (errors),
    .lock_o          (sequence_lock),
    .shift_o         (shift),
    .trim_short_o,
    .busy_o          (busy),
    .state_o         (state),
    .cause_o         (cause),
    .cause_state_o   (cause_state),
    .cause_slicer_o  (cause_slicer),
    .trim_o          (trim),
    .span_low_o      (span_low),
    .span_high_o     (span_high),
    .check_errors_o  (check_errors)
  );

endmodule
