// Bring-up sequencer: offset trim, alignment, baseline wait, threshold search and final check.
`timescale 1ns / 1ps

module bringup_seq
  import islenta_regs_pkg::*;
(
  input  logic              clk_i,
  input  logic              rst_ni,

  // control and settings
  input  logic              start_i,
  input  logic              search_i,         // search and check alone, on the kept trim and lock
  input  logic              trim_short_i,     // manual value while not busy
  input  logic [23:0]       to_trim_i,
  input  logic [23:0]       to_align_i,
  input  logic [23:0]       to_wait_i,
  input  logic [23:0]       to_search_i,
  input  logic [23:0]       to_check_i,
  input  logic [23:0]       search_wait_i,
  input  logic [7:0]        settle_words_i,
  input  logic [7:0]        search_words_i,
  input  logic [7:0]        trim_words_i,
  input  logic [7:0]        min_span_i,

  // threshold codes
  input  logic [2:0][7:0]   dac_i,
  output logic [2:0]        dac_set_o,
  output logic [2:0][7:0]   dac_code_o,

  // checker
  input  logic              locked_i,
  input  logic              trial_done_i,
  input  logic [2:0][7:0]   ones_i,
  input  logic [2:0][7:0]   errors_i,
  output logic              lock_o,
  output logic [1:0]        shift_o,

  // slice and status
  output logic              trim_short_o,
  output logic              busy_o,
  output state_e            state_o,
  output cause_e            cause_o,
  output state_e            cause_state_o,
  output logic [1:0]        cause_slicer_o,
  output logic [2:0][7:0]   trim_o,
  output logic [2:0][7:0]   span_low_o,
  output logic [2:0][7:0]   span_high_o,
  output logic [2:0][15:0]  check_errors_o
);

  // The logic's own pipeline (decoder, aligner, checker) holds a code change back by
  // three words, which are added to the settle time.
  localparam logic [8:0] LatencyWords = 9'd3;
  localparam logic [3:0] TrimSteps = 4'd8;
  localparam logic [7:0] TrimCheckCodes = 8'd4;

  typedef enum logic [1:0] {
    MeasureOff,
    MeasureSettle,
    MeasureCount,
    MeasureDone
  } measure_e;

  typedef enum logic [1:0] {
    ScanStart,                // the middle slicer at its trim code
    ScanSeek,                 // an outer slicer stepping outward to its first clean code
    ScanUp,
    ScanDown
  } scan_e;

  function automatic logic [7:0] add_clamped(input logic [7:0] code, input logic [7:0] step);
    logic [8:0] sum;
    sum = {1'b0, code} + {1'b0, step};
    return sum[8] ? 8'd255 : sum[7:0];
  endfunction

  function automatic logic [7:0] sub_clamped(input logic [7:0] code, input logic [7:0] step);
    return code > step ? code - step : 8'd0;
  endfunction

  // search order: lower, upper, then middle slicer
  function automatic logic [1:0] search_slicer(input logic [1:0] order);
    unique case (order)
      2'd0:    return 2'd0;
      2'd1:    return 2'd2;
      default: return 2'd1;
    endcase
  endfunction

  state_e            state_q, state_d;
  logic [23:0]       timer_q, timer_d;         // word clocks in the present state
  measure_e          measure_q, measure_d;
  logic [8:0]        words_q, words_d;
  logic [2:0][15:0]  sum_q, sum_d;
  logic [3:0]        step_q, step_d;
  logic [2:0][7:0]   trim_q, trim_d;
  logic [1:0]        shift_q, shift_d;
  logic [3:0]        tried_q, tried_d;         // shifts whose lock trial failed
  logic              lock_wait_q, lock_wait_d;
  logic [1:0]        order_q, order_d;
  scan_e             scan_q, scan_d;
  logic [7:0]        code_q, code_d;           // code under test in the search
  logic [2:0][7:0]   low_q, low_d;
  logic [2:0][7:0]   high_q, high_d;
  logic [2:0][15:0]  check_errors_q, check_errors_d;
  cause_e            cause_q, cause_d;
  state_e            cause_state_q, cause_state_d;
  logic [1:0]        cause_slicer_q, cause_slicer_d;
  logic              trim_short_q, trim_short_d;

  logic              measure_start;
  logic [7:0]        count_words;
  logic              sum_ones;          // trim sums ones, the rest sum errors
  logic              busy;
  logic              fail;
  cause_e            fail_cause;
  logic [1:0]        fail_slicer;
  logic [23:0]       timeout;
  logic [1:0]        slicer;
  logic [16:0]       trim_symbols;
  logic [7:0]        trim_bit;
  logic              clean;
  logic              outward_down;      // the lower slicer seeks downward, the upper one upward
  logic              at_rail;
  logic              middle;
  logic [7:0]        low_next, high_next;
  logic              no_clean, seek_on, scan_up, scan_down;
  logic [7:0]        seek_code;
  logic [8:0]        span;

  assign busy = state_q == StateTrim || state_q == StateAlign || state_q == StateWait ||
                state_q == StateSearch || state_q == StateCheck;

  assign slicer       = search_slicer(order_q);
  assign trim_bit     = 8'h80 >> step_q;
  assign trim_symbols = {2'b0, trim_words_i, 7'd0};
  assign clean        = sum_q[slicer] == '0;
  assign outward_down = slicer == 2'd0;
  assign middle       = slicer == 2'd1;
  assign at_rail      = code_q == (outward_down ? 8'd0 : 8'd255);
  assign seek_code    = outward_down ? code_q - 8'd1 : code_q + 8'd1;

  // SEARCH SPAN
  // An outer slicer steps outward from its trim code over erroring codes, and its span is
  // the first clean run beyond them. The middle slicer's span is the clean run around its
  // trim code: the scan goes up to the first erroring code, then down from the lowest
  // clean code. A clean code widens the span on the side being scanned.
  always_comb begin
    low_next  = low_q[slicer];
    high_next = high_q[slicer];
    if (clean) begin
      unique case (scan_q)
        ScanUp:   high_next = code_q;
        ScanDown: low_next = code_q;
        default: begin
          low_next  = code_q;
          high_next = code_q;
        end
      endcase
    end
    no_clean  = !clean && (scan_q == ScanStart || scan_q == ScanSeek && at_rail);
    seek_on   = !clean && scan_q == ScanSeek && !at_rail;
    scan_up   = clean && code_q != 8'd255 &&
                (scan_q == ScanStart || scan_q == ScanUp || scan_q == ScanSeek && !outward_down);
    scan_down = !scan_up &&
                (clean && code_q != 8'd0 && (scan_q == ScanDown || scan_q == ScanSeek && outward_down) ||
                 middle && low_next != 8'd0 && (scan_q == ScanUp || scan_q == ScanStart && clean));
    span      = {1'b0, high_next} - {1'b0, low_next} + 9'd1;
  end

  always_comb begin
    unique case (state_q)
      StateTrim:   timeout = to_trim_i;
      StateAlign:  timeout = to_align_i;
      StateWait:   timeout = to_wait_i;
      StateSearch: timeout = to_search_i;
      StateCheck:  timeout = to_check_i;
      default:     timeout = '1;
    endcase
  end

  // SEQUENCE
  always_comb begin
    state_d        = state_q;
    step_d         = step_q;
    trim_d         = trim_q;
    shift_d        = shift_q;
    tried_d        = tried_q;
    lock_wait_d    = lock_wait_q;
    order_d        = order_q;
    scan_d         = scan_q;
    code_d         = code_q;
    low_d          = low_q;
    high_d         = high_q;
    check_errors_d = check_errors_q;
    cause_d        = cause_q;
    cause_state_d  = cause_state_q;
    cause_slicer_d = cause_slicer_q;
    dac_set_o      = '0;
    dac_code_o     = dac_i;
    measure_start  = 1'b0;
    count_words    = '0;
    sum_ones       = 1'b0;
    fail           = 1'b0;
    fail_cause     = CauseNone;
    fail_slicer    = '0;

    unique case (state_q)
      // idle, done, fail
      StateIdle, StateDone, StateFail: begin
        if (search_i) begin
          low_d          = '0;
          high_d         = '0;
          check_errors_d = '0;
          cause_d        = CauseNone;
          cause_state_d  = StateIdle;
          cause_slicer_d = '0;
          if (locked_i) begin
            state_d       = StateSearch;
            order_d       = '0;
            scan_d        = ScanSeek;
            code_d        = trim_q[0];
            dac_set_o[0]  = 1'b1;
            dac_code_o[0] = trim_q[0];
            measure_start = 1'b1;
          end else begin
            // a search needs the lock of an earlier alignment
            state_d       = StateFail;
            cause_d       = CauseNoLock;
            cause_state_d = StateSearch;
          end
        end
        if (start_i) begin
          state_d        = StateTrim;
          step_d         = '0;
          trim_d         = {3{8'd128}};
          low_d          = '0;
          high_d         = '0;
          check_errors_d = '0;
          cause_d        = CauseNone;
          cause_state_d  = StateIdle;
          cause_slicer_d = '0;
          dac_set_o      = '1;
          dac_code_o     = {3{8'd128}};
          measure_start  = 1'b1;
        end
      end

      // offset trim
      StateTrim: begin
        count_words = trim_words_i;
        sum_ones    = 1'b1;
        if (measure_q == MeasureDone) begin
          if (step_q < TrimSteps) begin
            // keep the bit while at least half of the symbols are ones
            for (int s = 0; s < 3; s++) begin
              if ({sum_q[s], 1'b0} < trim_symbols) begin
                trim_d[s] = trim_d[s] & ~trim_bit;
              end
              trim_d[s] = trim_d[s] | (trim_bit >> 1);
            end
            step_d        = step_q + 4'd1;
            dac_set_o     = '1;
            dac_code_o    = trim_d;
            measure_start = 1'b1;
            if (step_q == TrimSteps - 4'd1) begin
              for (int s = 2; s >= 0; s--) begin
                if (trim_d[s] == 8'd0 || trim_d[s] == 8'd255) begin
                  fail        = 1'b1;
                  fail_cause  = CauseTrimRail;
                  fail_slicer = 2'(s);
                end
              end
              for (int s = 0; s < 3; s++) begin
                dac_code_o[s] = sub_clamped(trim_d[s], TrimCheckCodes);
              end
            end
          end else if (step_q == TrimSteps) begin
            // at least 7/8 ones four codes below
            for (int s = 2; s >= 0; s--) begin
              if ({1'b0, sum_q[s], 3'd0} < 20'(trim_symbols) * 20'd7) begin
                fail        = 1'b1;
                fail_cause  = CauseNotIdle;
                fail_slicer = 2'(s);
              end
            end
            step_d        = step_q + 4'd1;
            dac_set_o     = '1;
            measure_start = 1'b1;
            for (int s = 0; s < 3; s++) begin
              dac_code_o[s] = add_clamped(trim_q[s], TrimCheckCodes);
            end
          end else begin
            // at most 1/8 ones four codes above
            for (int s = 2; s >= 0; s--) begin
              if ({1'b0, sum_q[s], 3'd0} > 20'(trim_symbols)) begin
                fail        = 1'b1;
                fail_cause  = CauseNotIdle;
                fail_slicer = 2'(s);
              end
            end
            state_d       = StateAlign;
            shift_d       = '0;
            tried_d       = '0;
            lock_wait_d   = 1'b0;
            dac_set_o     = '1;
            dac_code_o    = trim_q;
            measure_start = 1'b1;
          end
        end
      end

      // alignment: one lock trial for each shift in turn
      StateAlign: begin
        if (measure_q == MeasureDone) begin
          lock_wait_d = 1'b1;
        end
        if (lock_wait_q && trial_done_i) begin
          lock_wait_d = 1'b0;
          if (locked_i) begin
            state_d = StateWait;
          end else begin
            tried_d[shift_q] = 1'b1;
            shift_d          = shift_q + 2'd1;
            measure_start    = 1'b1;
          end
        end
      end

      // baseline wait after the lock
      StateWait: begin
        if (timer_q >= search_wait_i) begin
          state_d       = StateSearch;
          order_d       = '0;
          scan_d        = ScanSeek;
          code_d        = trim_q[0];
          dac_set_o[0]  = 1'b1;
          dac_code_o[0] = trim_q[0];
          measure_start = 1'b1;
        end
      end

      // threshold search
      StateSearch: begin
        count_words = search_words_i;
        if (measure_q == MeasureDone) begin
          low_d[slicer]  = low_next;
          high_d[slicer] = high_next;
          if (no_clean) begin
            fail        = 1'b1;
            fail_cause  = CauseNoClean;
            fail_slicer = slicer;
          end else if (seek_on) begin
            code_d             = seek_code;
            dac_set_o[slicer]  = 1'b1;
            dac_code_o[slicer] = seek_code;
            measure_start      = 1'b1;
          end else if (scan_up || scan_down) begin
            scan_d = ScanDown;
            if (scan_up) begin
              scan_d = ScanUp;
            end
            code_d             = scan_up ? code_q + 8'd1 : low_next - 8'd1;
            dac_set_o[slicer]  = 1'b1;
            dac_code_o[slicer] = code_d;
            measure_start      = 1'b1;
          end else if (span < {1'b0, min_span_i}) begin
            fail        = 1'b1;
            fail_cause  = CauseNarrowSpan;
            fail_slicer = slicer;
          end else begin
            // centre of the span, then the next slicer or the final check
            dac_set_o[slicer]  = 1'b1;
            dac_code_o[slicer] = 8'(({1'b0, low_next} + {1'b0, high_next}) >> 1);
            measure_start      = 1'b1;
            if (order_q == 2'd2) begin
              state_d = StateCheck;
            end else begin
              order_d = order_q + 2'd1;
              scan_d  = ScanSeek;
              if (order_d == 2'd2) begin
                scan_d = ScanStart;
              end
              code_d  = trim_q[search_slicer(order_d)];
              dac_set_o[search_slicer(order_d)]  = 1'b1;
              dac_code_o[search_slicer(order_d)] = code_d;
            end
          end
        end
      end

      // final check at the trained codes
      StateCheck: begin
        count_words = search_words_i;
        if (measure_q == MeasureDone) begin
          check_errors_d = sum_q;
          state_d        = StateDone;
          for (int s = 2; s >= 0; s--) begin
            if (sum_q[s] != '0) begin
              fail        = 1'b1;
              fail_cause  = CauseCheckErrors;
              fail_slicer = 2'(s);
            end
          end
        end
      end

      default: begin
        state_d = StateFail;
      end
    endcase

    // time-out
    if (busy && timer_q >= timeout) begin
      fail        = 1'b1;
      fail_cause  = CauseTimeout;
      if (state_q == StateAlign && tried_q == '1) begin
        fail_cause = CauseNoLock;
      end
      fail_slicer = state_q == StateSearch ? slicer : 2'd0;
    end

    if (fail) begin
      state_d        = StateFail;
      cause_d        = fail_cause;
      cause_state_d  = state_q;
      cause_slicer_d = fail_slicer;
      dac_set_o      = '0;
      measure_start  = 1'b0;
    end
  end

  // The lock request is decoded apart from the sequence, where the search's failure
  // logic would put it at the end of the longest path. In align only the time-out fails.
  assign lock_o = state_q == StateAlign && measure_q == MeasureDone && timer_q < timeout;

  // MEASUREMENT
  // Each measurement settles, then sums ones (trim) or errors of every slicer over the
  // counted words. The sequence reads the sums in the single cycle of MeasureDone.
  always_comb begin
    measure_d = measure_q;
    words_d   = words_q;
    sum_d     = sum_q;

    unique case (measure_q)
      MeasureSettle: begin
        if (words_q != '0) begin
          words_d = words_q - 9'd1;
        end else if (count_words == '0) begin
          measure_d = MeasureDone;
        end else begin
          measure_d = MeasureCount;
          words_d   = {1'b0, count_words} - 9'd1;
        end
      end
      MeasureCount: begin
        for (int s = 0; s < 3; s++) begin
          sum_d[s] = sum_q[s] + 16'(sum_ones ? ones_i[s] : errors_i[s]);
        end
        if (state_q == StateSearch && errors_i[slicer] != '0) begin
          // a search code is decided at its first error
          measure_d = MeasureDone;
        end else if (words_q != '0) begin
          words_d = words_q - 9'd1;
        end else begin
          measure_d = MeasureDone;
        end
      end
      default: begin
        measure_d = MeasureOff;
      end
    endcase

    if (measure_start) begin
      measure_d = MeasureSettle;
      words_d   = LatencyWords + {1'b0, settle_words_i};
      sum_d     = '0;
    end else if (state_d == StateFail || state_d == StateDone) begin
      measure_d = MeasureOff;
    end
  end

  assign timer_d      = state_d != state_q ? '0 : timer_q + (timer_q != '1 ? 24'd1 : 24'd0);
  assign trim_short_d = state_d == StateTrim ||
                        (state_d == StateIdle || state_d == StateDone || state_d == StateFail) &&
                        trim_short_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= StateIdle;
      timer_q        <= '0;
      measure_q      <= MeasureOff;
      words_q        <= '0;
      sum_q          <= '0;
      step_q         <= '0;
      trim_q         <= '0;
      shift_q        <= '0;
      tried_q        <= '0;
      lock_wait_q    <= 1'b0;
      order_q        <= '0;
      scan_q         <= ScanStart;
      code_q         <= '0;
      low_q          <= '0;
      high_q         <= '0;
      check_errors_q <= '0;
      cause_q        <= CauseNone;
      cause_state_q  <= StateIdle;
      cause_slicer_q <= '0;
      trim_short_q   <= 1'b0;
    end else begin
      state_q        <= state_d;
      timer_q        <= timer_d;
      measure_q      <= measure_d;
      words_q        <= words_d;
      sum_q          <= sum_d;
      step_q         <= step_d;
      trim_q         <= trim_d;
      shift_q        <= shift_d;
      tried_q        <= tried_d;
      lock_wait_q    <= lock_wait_d;
      order_q        <= order_d;
      scan_q         <= scan_d;
      code_q         <= code_d;
      low_q          <= low_d;
      high_q         <= high_d;
      check_errors_q <= check_errors_d;
      cause_q        <= cause_d;
      cause_state_q  <= cause_state_d;
      cause_slicer_q <= cause_slicer_d;
      trim_short_q   <= trim_short_d;
    end
  end

  assign shift_o        = shift_q;
  assign trim_short_o   = trim_short_q;
  assign busy_o         = busy;
  assign state_o        = state_q;
  assign cause_o        = cause_q;
  assign cause_state_o  = cause_state_q;
  assign cause_slicer_o = cause_slicer_q;
  assign trim_o         = trim_q;
  assign span_low_o     = low_q;
  assign span_high_o    = high_q;
  assign check_errors_o = check_errors_q;

  // ASSERTIONS
`ifndef SYNTHESIS
  always @(posedge clk_i or negedge rst_ni) begin
    if (rst_ni) begin
      assert (state_q <= StateFail)
        else $error("bringup_seq: illegal state %0d", state_q);
      assert (state_q != StateSearch || order_q != 2'd3)
        else $error("bringup_seq: search past the third slicer");
      assert (state_q != StateTrim || step_q <= TrimSteps + 4'd1)
        else $error("bringup_seq: trim step %0d", step_q);
      assert (!(busy && (start_i || search_i)))
        else $error("bringup_seq: start while busy");
    end
  end
`endif

endmodule
