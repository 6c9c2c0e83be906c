// Register block on a zero-wait-state APB port.
`timescale 1ns / 1ps

module apb_regs
  import islenta_regs_pkg::*;
(
  input  logic              clk_i,
  input  logic              rst_ni,

  // APB
  input  logic              psel_i,
  input  logic              penable_i,
  input  logic              pwrite_i,
  input  logic [7:0]        paddr_i,
  input  logic [31:0]       pwdata_i,
  output logic [31:0]       prdata_o,
  output logic              pready_o,
  output logic              pslverr_o,

  // control and settings
  output logic              start_o,
  output logic              search_o,
  output logic              lock_o,
  output logic              trim_short_o,
  output logic [2:0][7:0]   dac_o,
  output logic [1:0]        ctle_code_o,
  output logic [23:0]       to_trim_o,
  output logic [23:0]       to_align_o,
  output logic [23:0]       to_wait_o,
  output logic [23:0]       to_search_o,
  output logic [23:0]       to_check_o,
  output logic [23:0]       search_wait_o,
  output logic [7:0]        settle_words_o,
  output logic [7:0]        search_words_o,
  output logic [7:0]        trim_words_o,
  output logic [7:0]        min_span_o,

  // sequencer and checker
  input  logic [2:0]        dac_set_i,
  input  logic [2:0][7:0]   dac_code_i,
  input  logic              busy_i,
  input  state_e            state_i,
  input  logic              locked_i,
  input  logic [1:0]        shift_i,
  input  cause_e            cause_i,
  input  state_e            cause_state_i,
  input  logic [1:0]        cause_slicer_i,
  input  logic [2:0][7:0]   trim_i,
  input  logic [2:0][7:0]   span_low_i,
  input  logic [2:0][7:0]   span_high_i,
  input  logic [2:0][15:0]  check_errors_i,
  input  logic [15:0]       locks_i,
  input  logic [9:0]        trial_errors_i,
  input  logic [9:0]        trial_ones_i,
  input  logic [9:0]        trial_bubbles_i
);

  logic             trim_short_q;
  logic [2:0][7:0]  dac_q;
  logic [1:0]       ctle_code_q;
  logic [23:0]      to_trim_q, to_align_q, to_wait_q, to_search_q, to_check_q;
  logic [23:0]      search_wait_q;
  logic [7:0]       settle_words_q, search_words_q, trim_words_q;
  logic [7:0]       min_span_q;
  logic             refused_q;
  logic [31:0]      prdata_q;
  logic             pslverr_q;

  logic             setup;
  logic             write;
  logic [31:0]      read_data;
  logic             mapped;
  logic             writable;
  logic             refused;
  logic             control_bits;

  // DECODE
  // Read data and the error are taken in the setup phase, and a write lands in the
  // access phase only if that error was clear.
  assign setup        = psel_i && !penable_i;
  assign write        = psel_i && penable_i && pwrite_i && !pslverr_q;
  assign control_bits = pwdata_i[CtrlStartLsb] || pwdata_i[CtrlLockLsb] ||
                        pwdata_i[CtrlTrimShortLsb] || pwdata_i[CtrlSearchLsb];

  always_comb begin
    read_data = '0;
    mapped    = 1'b1;
    writable  = 1'b0;
    refused   = 1'b0;

    unique case (paddr_i)
      CtrlOffset: begin
        read_data[CtrlTrimShortLsb] = trim_short_q;
        writable = 1'b1;
        refused  = busy_i && control_bits;
      end
      StatusOffset: begin
        read_data[StatusBusyLsb]   = busy_i;
        read_data[StatusDoneLsb]   = state_i == StateDone;
        read_data[StatusFailLsb]   = state_i == StateFail;
        read_data[StatusLockedLsb] = locked_i;
        read_data[StatusShiftLsb +: StatusShiftWidth]     = shift_i;
        read_data[StatusStateLsb +: StatusStateWidth]     = state_i;
        read_data[StatusRefusedLsb] = refused_q;
      end
      CauseOffset: begin
        read_data[CauseCauseLsb +: CauseCauseWidth]   = cause_i;
        read_data[CauseStateLsb +: CauseStateWidth]   = cause_state_i;
        read_data[CauseSlicerLsb +: CauseSlicerWidth] = cause_slicer_i;
      end
      Dac0Offset: begin
        read_data[Dac0CodeLsb +: Dac0CodeWidth] = dac_q[0];
        writable = 1'b1;
        refused  = busy_i;
      end
      Dac1Offset: begin
        read_data[Dac1CodeLsb +: Dac1CodeWidth] = dac_q[1];
        writable = 1'b1;
        refused  = busy_i;
      end
      Dac2Offset: begin
        read_data[Dac2CodeLsb +: Dac2CodeWidth] = dac_q[2];
        writable = 1'b1;
        refused  = busy_i;
      end
      CtleOffset: begin
        read_data[CtleCodeLsb +: CtleCodeWidth] = ctle_code_q;
        writable = 1'b1;
      end
      ToTrimOffset: begin
        read_data[ToTrimCyclesLsb +: ToTrimCyclesWidth] = to_trim_q;
        writable = 1'b1;
      end
      ToAlignOffset: begin
        read_data[ToAlignCyclesLsb +: ToAlignCyclesWidth] = to_align_q;
        writable = 1'b1;
      end
      ToWaitOffset: begin
        read_data[ToWaitCyclesLsb +: ToWaitCyclesWidth] = to_wait_q;
        writable = 1'b1;
      end
      ToSearchOffset: begin
        read_data[ToSearchCyclesLsb +: ToSearchCyclesWidth] = to_search_q;
        writable = 1'b1;
      end
      ToCheckOffset: begin
        read_data[ToCheckCyclesLsb +: ToCheckCyclesWidth] = to_check_q;
        writable = 1'b1;
      end
      SearchWaitOffset: begin
        read_data[SearchWaitCyclesLsb +: SearchWaitCyclesWidth] = search_wait_q;
        writable = 1'b1;
      end
      DwellOffset: begin
        read_data[DwellSettleLsb +: DwellSettleWidth] = settle_words_q;
        read_data[DwellSearchLsb +: DwellSearchWidth] = search_words_q;
        read_data[DwellTrimLsb +: DwellTrimWidth]     = trim_words_q;
        writable = 1'b1;
      end
      MinSpanOffset: begin
        read_data[MinSpanCodesLsb +: MinSpanCodesWidth] = min_span_q;
        writable = 1'b1;
      end
      Trim0Offset: read_data[Trim0CodeLsb +: Trim0CodeWidth] = trim_i[0];
      Trim1Offset: read_data[Trim1CodeLsb +: Trim1CodeWidth] = trim_i[1];
      Trim2Offset: read_data[Trim2CodeLsb +: Trim2CodeWidth] = trim_i[2];
      Span0Offset: begin
        read_data[Span0LowLsb +: Span0LowWidth]   = span_low_i[0];
        read_data[Span0HighLsb +: Span0HighWidth] = span_high_i[0];
      end
      Span1Offset: begin
        read_data[Span1LowLsb +: Span1LowWidth]   = span_low_i[1];
        read_data[Span1HighLsb +: Span1HighWidth] = span_high_i[1];
      end
      Span2Offset: begin
        read_data[Span2LowLsb +: Span2LowWidth]   = span_low_i[2];
        read_data[Span2HighLsb +: Span2HighWidth] = span_high_i[2];
      end
      Err0Offset:  read_data[Err0ErrorsLsb +: Err0ErrorsWidth] = check_errors_i[0];
      Err1Offset:  read_data[Err1ErrorsLsb +: Err1ErrorsWidth] = check_errors_i[1];
      Err2Offset:  read_data[Err2ErrorsLsb +: Err2ErrorsWidth] = check_errors_i[2];
      LocksOffset: read_data[LocksCountLsb +: LocksCountWidth] = locks_i;
      IdOffset:    read_data[IdValueLsb +: IdValueWidth] = IdValueReset;
      TrialOffset: begin
        read_data[TrialErrorsLsb +: TrialErrorsWidth]   = trial_errors_i;
        read_data[TrialOnesLsb +: TrialOnesWidth]       = trial_ones_i;
        read_data[TrialBubblesLsb +: TrialBubblesWidth] = trial_bubbles_i;
      end
      default:     mapped = 1'b0;
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prdata_q  <= '0;
      pslverr_q <= 1'b0;
      refused_q <= 1'b0;
    end else begin
      if (setup) begin
        prdata_q  <= pwrite_i ? '0 : read_data;
        pslverr_q <= !mapped || pwrite_i && (!writable || refused);
        if (pwrite_i && refused) begin
          refused_q <= 1'b1;
        end
      end
      if (start_o || search_o) begin
        refused_q <= 1'b0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      trim_short_q   <= CtrlTrimShortReset;
      dac_q          <= {Dac2CodeReset, Dac1CodeReset, Dac0CodeReset};
      ctle_code_q    <= CtleCodeReset;
      to_trim_q      <= ToTrimCyclesReset;
      to_align_q     <= ToAlignCyclesReset;
      to_wait_q      <= ToWaitCyclesReset;
      to_search_q    <= ToSearchCyclesReset;
      to_check_q     <= ToCheckCyclesReset;
      search_wait_q  <= SearchWaitCyclesReset;
      settle_words_q <= DwellSettleReset;
      search_words_q <= DwellSearchReset;
      trim_words_q   <= DwellTrimReset;
      min_span_q     <= MinSpanCodesReset;
    end else begin
      for (int s = 0; s < 3; s++) begin
        if (dac_set_i[s]) begin
          dac_q[s] <= dac_code_i[s];
        end
      end
      if (write) begin
        unique case (paddr_i)
          CtrlOffset:        trim_short_q <= pwdata_i[CtrlTrimShortLsb];
          Dac0Offset:        dac_q[0] <= pwdata_i[Dac0CodeLsb +: Dac0CodeWidth];
          Dac1Offset:        dac_q[1] <= pwdata_i[Dac1CodeLsb +: Dac1CodeWidth];
          Dac2Offset:        dac_q[2] <= pwdata_i[Dac2CodeLsb +: Dac2CodeWidth];
          CtleOffset:        ctle_code_q <= pwdata_i[CtleCodeLsb +: CtleCodeWidth];
          ToTrimOffset:      to_trim_q <= pwdata_i[ToTrimCyclesLsb +: ToTrimCyclesWidth];
          ToAlignOffset:     to_align_q <= pwdata_i[ToAlignCyclesLsb +: ToAlignCyclesWidth];
          ToWaitOffset:      to_wait_q <= pwdata_i[ToWaitCyclesLsb +: ToWaitCyclesWidth];
          ToSearchOffset:    to_search_q <= pwdata_i[ToSearchCyclesLsb +: ToSearchCyclesWidth];
          ToCheckOffset:     to_check_q <= pwdata_i[ToCheckCyclesLsb +: ToCheckCyclesWidth];
          SearchWaitOffset:  search_wait_q <= pwdata_i[SearchWaitCyclesLsb +: SearchWaitCyclesWidth];
          DwellOffset: begin
            settle_words_q <= pwdata_i[DwellSettleLsb +: DwellSettleWidth];
            search_words_q <= pwdata_i[DwellSearchLsb +: DwellSearchWidth];
            trim_words_q   <= pwdata_i[DwellTrimLsb +: DwellTrimWidth];
          end
          MinSpanOffset:     min_span_q <= pwdata_i[MinSpanCodesLsb +: MinSpanCodesWidth];
          default: ;
        endcase
      end
    end
  end

  // A start, search or lock write is a single-cycle request, and CTRL reads them as 0. A
  // write with both start bits set takes the whole sequence.
  assign start_o  = write && paddr_i == CtrlOffset && pwdata_i[CtrlStartLsb];
  assign search_o = write && paddr_i == CtrlOffset && pwdata_i[CtrlSearchLsb] && !pwdata_i[CtrlStartLsb];
  assign lock_o  = write && paddr_i == CtrlOffset && pwdata_i[CtrlLockLsb];

  assign trim_short_o   = trim_short_q;
  assign dac_o          = dac_q;
  assign ctle_code_o    = ctle_code_q;
  assign to_trim_o      = to_trim_q;
  assign to_align_o     = to_align_q;
  assign to_wait_o      = to_wait_q;
  assign to_search_o    = to_search_q;
  assign to_check_o     = to_check_q;
  assign search_wait_o  = search_wait_q;
  assign settle_words_o = settle_words_q;
  assign search_words_o = search_words_q;
  assign trim_words_o   = trim_words_q;
  assign min_span_o     = min_span_q;
  assign prdata_o       = prdata_q;
  assign pready_o       = 1'b1;
  assign pslverr_o      = pslverr_q;

  // ASSERTIONS
`ifndef SYNTHESIS
  always @(posedge clk_i or negedge rst_ni) begin
    if (rst_ni) begin
      assert (!(busy_i && write && (paddr_i == Dac0Offset || paddr_i == Dac1Offset ||
                                    paddr_i == Dac2Offset)))
        else $error("apb_regs: DAC write landed while busy");
      assert (!(dac_set_i != '0 && !busy_i && !start_o && !search_o))
        else $error("apb_regs: sequencer set a code while not busy");
    end
  end
`endif

endmodule
