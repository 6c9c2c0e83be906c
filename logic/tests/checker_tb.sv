// Checker test: locks on PRBS7 through CTRL.lock and counts planted errors and bubbles.
`timescale 1ns / 1ps

module checker_tb;
  import islenta_regs_pkg::*;

  localparam int unsigned FillWords = 300;
  localparam int unsigned TrialWait = 16;
  localparam int unsigned PlantedWords = 100;

  logic         clk_i = 1'b0;
  logic         rst_ni = 1'b0;
  logic         psel_i = 1'b0;
  logic         penable_i = 1'b0;
  logic         pwrite_i = 1'b0;
  logic [7:0]   paddr_i = '0;
  logic [31:0]  pwdata_i = '0;
  logic [31:0]  prdata_o;
  logic         pready_o;
  logic         pslverr_o;
  logic [383:0] word_i = '0;
  logic [14:0]  dac0_u_o, dac1_u_o, dac2_u_o;
  logic [3:0]   dac0_b_o, dac1_b_o, dac2_b_o;
  logic [1:0]   ctle_code_o;
  logic         trim_short_o;

  islenta_logic dut (.*);

  always #4 clk_i = ~clk_i;

  int unsigned  words = 5000;        // clean words after the lock
  int           mismatches = 0;
  logic [383:0] prbs_words [127];    // word w holds symbols 128w to 128w + 127 of the pattern
  int unsigned  position = 0;
  logic [2:0]   planted = '0;        // slicers that get planted errors in the next word
  logic         swapped = 1'b0;      // out[1] and out[2] exchanged
  longint       errors [3] = '{0, 0, 0};

  // PATTERN
  // Symbol k carries m[k] (MSB) and m[k + 64] (LSB), and line out[4s+j] at ck4 cycle n
  // holds symbol 4n+j of slicer s.
  initial begin
    logic [126:0] m;
    logic [6:0]   state;
    state = 7'h7f;
    for (int k = 0; k < 127; k++) begin
      m[k]  = state[6] ^ state[5];
      state = {state[5:0], m[k]};
    end
    for (int w = 0; w < 127; w++) begin
      for (int k = 0; k < 128; k++) begin
        int unsigned symbol;
        logic        msb, lsb;
        symbol = (128 * w + k) % 127;
        msb    = m[symbol];
        lsb    = m[(symbol + 64) % 127];
        prbs_words[w][32 * (k % 4) + k / 4]       = msb | lsb;
        prbs_words[w][32 * (4 + k % 4) + k / 4]   = msb;
        prbs_words[w][32 * (8 + k % 4) + k / 4]   = msb & ~lsb;
      end
    end
  end

  // WORDS
  // A planted error flips 1, 2 and 3 symbols of the lower, middle and upper slicer.
  always @(negedge clk_i) begin
    logic [383:0] word;
    word = prbs_words[position];
    position = (position + 1) % 127;
    if (swapped) begin
      word = {word[383:96], word[63:32], word[95:64], word[31:0]};
    end
    if (planted[0]) begin
      word[32 * 1 + 5] ^= 1'b1;
    end
    if (planted[1]) begin
      word[32 * 6 + 9] ^= 1'b1;
      word[32 * 7 + 20] ^= 1'b1;
    end
    if (planted[2]) begin
      word[32 * 8 + 0] ^= 1'b1;
      word[32 * 10 + 17] ^= 1'b1;
      word[32 * 11 + 31] ^= 1'b1;
    end
    word_i <= word;
  end

  always @(posedge clk_i) begin
    for (int s = 0; s < 3; s++) begin
      errors[s] += dut.u_prbs7_check.errors_o[s];
    end
  end

  // APB
  task automatic apb_transfer(input logic write, input logic [7:0] address,
                              input logic [31:0] data, output logic [31:0] read_data);
    @(negedge clk_i);
    psel_i    = 1'b1;
    penable_i = 1'b0;
    pwrite_i  = write;
    paddr_i   = address;
    pwdata_i  = data;
    @(negedge clk_i);
    penable_i = 1'b1;
    @(posedge clk_i);
    #1;
    read_data = prdata_o;
    if (pslverr_o !== 1'b0) begin
      $fatal(1, "checker_tb: pslverr at 0x%02h", address);
    end
    @(negedge clk_i);
    psel_i    = 1'b0;
    penable_i = 1'b0;
  endtask

  task automatic expect_value(input string name, input longint value, input longint low,
                              input longint high);
    $display("%s = %0d", name, value);
    if (value < low || value > high) begin
      mismatches++;
      $display("mismatch: %s is %0d, not %0d to %0d", name, value, low, high);
    end
  endtask

  // One lock trial through CTRL.lock, then STATUS.locked and the trial's sums.
  task automatic lock_trial(input string name, input logic locked, input int bubbles_low,
                            input int bubbles_high);
    logic [31:0] status, trial, unused;
    apb_transfer(1'b1, CtrlOffset, 32'(1) << CtrlLockLsb, unused);
    repeat (TrialWait) @(posedge clk_i);
    apb_transfer(1'b0, StatusOffset, '0, status);
    apb_transfer(1'b0, TrialOffset, '0, trial);
    expect_value({name, "_locked"}, status[StatusLockedLsb], locked, locked);
    expect_value({name, "_errors"}, trial[TrialErrorsLsb +: TrialErrorsWidth], 0, 0);
    // 512 symbols hold four periods of 64 ones and four more symbols.
    expect_value({name, "_ones"}, trial[TrialOnesLsb +: TrialOnesWidth], 256, 260);
    expect_value({name, "_bubbles"}, trial[TrialBubblesLsb +: TrialBubblesWidth],
                 bubbles_low, bubbles_high);
  endtask

  initial begin
    logic [31:0] id;
    void'($value$plusargs("words=%d", words));

    // RESET AND LOCK
    repeat (4) @(negedge clk_i);
    rst_ni = 1'b1;
    apb_transfer(1'b0, IdOffset, '0, id);
    if (id !== IdValueReset) begin
      $fatal(1, "checker_tb: ID reads 0x%08h, expected 0x%08h", id, IdValueReset);
    end
    repeat (FillWords) @(posedge clk_i);
    lock_trial("trial", 1'b1, 0, 0);

    // CLEAN AND PLANTED ERRORS
    errors = '{0, 0, 0};
    repeat (words) @(posedge clk_i);
    planted = '1;
    repeat (PlantedWords) @(posedge clk_i);
    planted = '0;
    repeat (8) @(posedge clk_i);
    expect_value("errors0", errors[0], PlantedWords, PlantedWords);
    expect_value("errors1", errors[1], 2 * PlantedWords, 2 * PlantedWords);
    expect_value("errors2", errors[2], 3 * PlantedWords, 3 * PlantedWords);

    // SWAPPED LINES
    // The MSB stream stays intact, so only the bubbles can refuse the lock.
    @(posedge clk_i);
    swapped = 1'b1;
    repeat (8) @(posedge clk_i);
    lock_trial("swapped", 1'b0, 32, 34);
    @(posedge clk_i);
    swapped = 1'b0;
    repeat (8) @(posedge clk_i);
    lock_trial("relock", 1'b1, 0, 0);

    $display("checker_mismatches = %0d", mismatches);
    $finish;
  end

endmodule
