// PRBS7 checker that locks once on the middle slicer and counts errors of every slicer.
`timescale 1ns / 1ps

module prbs7_check (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic [2:0][127:0] therm_i,
  input  logic              lock_i,          // take a seed from this word and start a trial
  input  logic              clear_i,         // drop the lock
  output logic              locked_o,
  output logic              trial_done_o,    // trial over, locked_o tells the outcome
  output logic [2:0][7:0]   ones_o,          // ones of each slicer in the last word
  output logic [2:0][7:0]   errors_o,        // errors of each slicer in the last word
  output logic [9:0]        trial_errors_o,  // sums over the last trial
  output logic [9:0]        trial_ones_o,
  output logic [9:0]        trial_bubbles_o,
  output logic [15:0]       locks_o
);

  localparam int unsigned TrialWords = 4;
  localparam int unsigned TrialSymbols = 128 * TrialWords;

  // A healthy slice shows no bubble, while one pair of swapped outer-slicer lines gives 32 to
  // 34 in a trial. The limit leaves room for a rare upset without passing a swapped pair.
  localparam logic [9:0] BubbleLimit = 10'd8;

  // Column i is the period of MSBs that follows a seed holding a one in bit i alone, so
  // a seed's period is the XOR of the columns of its ones.
  function automatic logic [7*127-1:0] seed_columns();
    logic [7*127-1:0] columns;
    logic [133:0]     stream;
    for (int i = 0; i < 7; i++) begin
      stream = 134'(1) << i;
      for (int k = 7; k < 134; k++) begin
        stream[k] = stream[k-7] ^ stream[k-6];
      end
      columns[127*i +: 127] = stream[133:7];
    end
    return columns;
  endfunction

  localparam logic [7*127-1:0] SeedColumns = seed_columns();

  function automatic logic [126:0] period_of(input logic [6:0] seed);
    logic [126:0] period;
    period = '0;
    for (int i = 0; i < 7; i++) begin
      period ^= {127{seed[i]}} & SeedColumns[127*i +: 127];
    end
    return period;
  endfunction

  // Adder tree on whole vectors. The masks leave the top bit of every field clear in
  // both operands, and no carry crosses a field.
  function automatic logic [7:0] count_ones(input logic [127:0] bits);
    logic [127:0] sum;
    sum = (bits & {64{2'b01}}) + ((bits >> 1) & {64{2'b01}});
    sum = (sum & {32{4'h3}}) + ((sum >> 2) & {32{4'h3}});
    sum = (sum & {16{8'h0f}}) + ((sum >> 4) & {16{8'h0f}});
    sum = (sum & {8{16'h00ff}}) + ((sum >> 8) & {8{16'h00ff}});
    sum = (sum & {4{32'h0000_ffff}}) + ((sum >> 16) & {4{32'h0000_ffff}});
    sum = (sum & {2{64'h0000_0000_ffff_ffff}}) + ((sum >> 32) & {2{64'h0000_0000_ffff_ffff}});
    sum = (sum & {64'h0, 64'hffff_ffff_ffff_ffff}) + (sum >> 64);
    return sum[7:0];
  endfunction

  logic [126:0] period_q, period_d;    // expected MSBs of the word's first 127 symbols
  logic         locked_q, locked_d;
  logic         trial_q, trial_d;
  logic [2:0]   trial_words_q, trial_words_d;
  logic [9:0]   trial_errors_q, trial_errors_d;
  logic [9:0]   trial_ones_q, trial_ones_d;
  logic [9:0]   trial_bubbles_q, trial_bubbles_d;
  logic         trial_done_q, trial_done_d;
  logic [15:0]  locks_q, locks_d;
  logic [7:0]   bubbles_q;             // bubbles in the last word

  logic [127:0]      msb;
  logic [127:0]      lsb;
  logic [2:0][127:0] expected;
  logic [2:0][7:0]   ones;
  logic [2:0][7:0]   errors;
  logic [7:0]        bubbles;
  logic [6:0]        seed;
  logic              density_ok;

  // PREDICTION AND COUNTS
  // PRBS7 repeats every 127 symbols, so the 128th symbol of a word equals its first, and
  // the next word's period is this one rotated by a single symbol. The LSB stream is the
  // MSB stream 64 symbols ahead. A bubble is a symbol whose three bits are not a
  // thermometer code. The prediction shares the counts' process because Icarus would
  // otherwise run the counts again for every expected vector that changes.
  always_comb begin
    msb = {period_q[0], period_q};
    lsb = {period_q[64], period_q[63:0], period_q[126:64]};
    expected[0] = msb | lsb;
    expected[1] = msb;
    expected[2] = msb & ~lsb;

    for (int s = 0; s < 3; s++) begin
      ones[s]   = count_ones(therm_i[s]);
      errors[s] = count_ones(therm_i[s] ^ expected[s]);
    end
    bubbles = count_ones((~therm_i[0] & therm_i[1]) | (~therm_i[1] & therm_i[2]));
  end

  assign density_ok = 5 * 32'(trial_ones_q) >= 2 * TrialSymbols &&
                      5 * 32'(trial_ones_q) <= 3 * TrialSymbols;

  // LOCK TRIAL
  // The last seven MSBs of this word are the seed, oldest in bit 0.
  assign seed = therm_i[1][127:121];

  always_comb begin
    period_d        = {period_q[0], period_q[126:1]};
    locked_d        = locked_q;
    trial_d         = trial_q;
    trial_words_d   = trial_words_q;
    trial_errors_d  = trial_errors_q;
    trial_ones_d    = trial_ones_q;
    trial_bubbles_d = trial_bubbles_q;
    trial_done_d    = 1'b0;
    locks_d         = locks_q;

    if (clear_i) begin
      locked_d = 1'b0;
      trial_d  = 1'b0;
    end else if (lock_i && !trial_q) begin
      period_d        = period_of(seed);
      locked_d        = 1'b0;
      trial_words_d   = '0;
      trial_errors_d  = '0;
      trial_ones_d    = '0;
      trial_bubbles_d = '0;
      if (seed == '0) begin
        trial_done_d = 1'b1;
      end else begin
        trial_d = 1'b1;
      end
    end else if (trial_q) begin
      // Skip the trial's first word, whose registered counts come from before the seed.
      trial_words_d = trial_words_q + 3'd1;
      if (trial_words_q != '0 && trial_words_q <= 3'(TrialWords)) begin
        trial_errors_d  = trial_errors_q + 10'(errors_o[1]);
        trial_ones_d    = trial_ones_q + 10'(ones_o[1]);
        trial_bubbles_d = trial_bubbles_q + 10'(bubbles_q);
      end
      if (trial_words_q == 3'(TrialWords + 1)) begin
        trial_d      = 1'b0;
        trial_done_d = 1'b1;
        if (trial_errors_q == '0 && density_ok && trial_bubbles_q <= BubbleLimit) begin
          locked_d = 1'b1;
          if (locks_q != '1) begin
            locks_d = locks_q + 16'd1;
          end
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      period_q        <= '0;
      locked_q        <= 1'b0;
      trial_q         <= 1'b0;
      trial_words_q   <= '0;
      trial_errors_q  <= '0;
      trial_ones_q    <= '0;
      trial_bubbles_q <= '0;
      trial_done_q    <= 1'b0;
      locks_q         <= '0;
      ones_o          <= '0;
      errors_o        <= '0;
      bubbles_q       <= '0;
    end else begin
      period_q        <= period_d;
      locked_q        <= locked_d;
      trial_q         <= trial_d;
      trial_words_q   <= trial_words_d;
      trial_errors_q  <= trial_errors_d;
      trial_ones_q    <= trial_ones_d;
      trial_bubbles_q <= trial_bubbles_d;
      trial_done_q    <= trial_done_d;
      locks_q         <= locks_d;
      ones_o          <= ones;
      errors_o        <= errors;
      bubbles_q       <= bubbles;
    end
  end

  assign locked_o        = locked_q;
  assign trial_done_o    = trial_done_q;
  assign trial_errors_o  = trial_errors_q;
  assign trial_ones_o    = trial_ones_q;
  assign trial_bubbles_o = trial_bubbles_q;
  assign locks_o         = locks_q;

  // ASSERTIONS
`ifndef SYNTHESIS
  always @(posedge clk_i or negedge rst_ni) begin
    if (rst_ni) begin
      assert (!locked_q || period_q != '0)
        else $error("prbs7_check: locked on the all-zero state");
      assert (!(locked_q && trial_q))
        else $error("prbs7_check: trial running while locked");
    end
  end
`endif

endmodule
