// PRBS7 checker that locks once on the middle slicer and counts errors of every slicer.
`timescale 1ns / 1ps

module prbs7_check (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic [2:0][127:0] therm_i,
  input  logic              lock_i,        // take a seed from this word and start a trial
  input  logic              clear_i,       // drop the lock
  output logic              locked_o,
  output logic              trial_done_o,  // trial over, locked_o tells the outcome
  output logic [2:0][7:0]   ones_o,        // ones of each slicer in the last word
  output logic [2:0][7:0]   errors_o,      // errors of each slicer in the last word
  output logic [15:0]       locks_o
);

  localparam int unsigned TrialWords = 4;
  localparam int unsigned TrialSymbols = 128 * TrialWords;

  // Each predicted MSB is the parity of the state bits named here, bit 7 being the word's
  // first symbol. A chain through the recurrence would put the last symbols of a word
  // about 28 XOR gates deep.
  function automatic logic [7*199-1:0] stream_taps();
    logic [7*199-1:0] taps;
    for (int i = 0; i < 7; i++) begin
      taps[7*i +: 7] = 7'(1) << i;
    end
    for (int i = 7; i < 199; i++) begin
      taps[7*i +: 7] = taps[7*(i-7) +: 7] ^ taps[7*(i-6) +: 7];
    end
    return taps;
  endfunction

  localparam logic [7*199-1:0] StreamTaps = stream_taps();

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

  logic [6:0]  state_q, state_d;       // last seven MSBs before the word, oldest in bit 0
  logic        locked_q, locked_d;
  logic        trial_q, trial_d;
  logic [2:0]  trial_words_q, trial_words_d;
  logic [9:0]  trial_errors_q, trial_errors_d;
  logic [9:0]  trial_ones_q, trial_ones_d;
  logic        trial_done_q, trial_done_d;
  logic [15:0] locks_q, locks_d;

  logic [198:0]      msb_stream;
  logic [2:0][127:0] expected;
  logic [2:0][7:0]   ones;
  logic [2:0][7:0]   errors;
  logic              density_ok;

  // PREDICTION
  // The MSB stream is PRBS7 itself, and the LSB stream is the MSB stream 64 symbols ahead.
  always_comb begin
    for (int i = 0; i < 199; i++) begin
      msb_stream[i] = ^(state_q & StreamTaps[7*i +: 7]);
    end
    for (int k = 0; k < 128; k++) begin
      expected[0][k] = msb_stream[7+k] | msb_stream[71+k];
      expected[1][k] = msb_stream[7+k];
      expected[2][k] = msb_stream[7+k] & ~msb_stream[71+k];
    end
  end

  // COUNTS
  always_comb begin
    for (int s = 0; s < 3; s++) begin
      ones[s]   = count_ones(therm_i[s]);
      errors[s] = count_ones(therm_i[s] ^ expected[s]);
    end
  end

  assign density_ok = 5 * 32'(trial_ones_q) >= 2 * TrialSymbols &&
                      5 * 32'(trial_ones_q) <= 3 * TrialSymbols;

  // LOCK TRIAL
  always_comb begin
    state_d        = msb_stream[134:128];
    locked_d       = locked_q;
    trial_d        = trial_q;
    trial_words_d  = trial_words_q;
    trial_errors_d = trial_errors_q;
    trial_ones_d   = trial_ones_q;
    trial_done_d   = 1'b0;
    locks_d        = locks_q;

    if (clear_i) begin
      locked_d = 1'b0;
      trial_d  = 1'b0;
    end else if (lock_i && !trial_q) begin
      // The last seven MSBs of this word are the state for the next word.
      state_d        = therm_i[1][127:121];
      locked_d       = 1'b0;
      trial_words_d  = '0;
      trial_errors_d = '0;
      trial_ones_d   = '0;
      if (therm_i[1][127:121] == '0) begin
        trial_done_d = 1'b1;
      end else begin
        trial_d = 1'b1;
      end
    end else if (trial_q) begin
      // Skip the trial's first word, whose registered counts come from before the seed.
      trial_words_d = trial_words_q + 3'd1;
      if (trial_words_q != '0 && trial_words_q <= 3'(TrialWords)) begin
        trial_errors_d = trial_errors_q + 10'(errors_o[1]);
        trial_ones_d   = trial_ones_q + 10'(ones_o[1]);
      end
      if (trial_words_q == 3'(TrialWords + 1)) begin
        trial_d      = 1'b0;
        trial_done_d = 1'b1;
        if (trial_errors_q == '0 && density_ok) begin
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
      state_q        <= '0;
      locked_q       <= 1'b0;
      trial_q        <= 1'b0;
      trial_words_q  <= '0;
      trial_errors_q <= '0;
      trial_ones_q   <= '0;
      trial_done_q   <= 1'b0;
      locks_q        <= '0;
      ones_o         <= '0;
      errors_o       <= '0;
    end else begin
      state_q        <= state_d;
      locked_q       <= locked_d;
      trial_q        <= trial_d;
      trial_words_q  <= trial_words_d;
      trial_errors_q <= trial_errors_d;
      trial_ones_q   <= trial_ones_d;
      trial_done_q   <= trial_done_d;
      locks_q        <= locks_d;
      ones_o         <= ones;
      errors_o       <= errors;
    end
  end

  assign locked_o     = locked_q;
  assign trial_done_o = trial_done_q;
  assign locks_o      = locks_q;

  // ASSERTIONS
`ifndef SYNTHESIS
  always @(posedge clk_i or negedge rst_ni) begin
    if (rst_ni) begin
      assert (!locked_q || state_q != '0)
        else $error("prbs7_check: locked on the all-zero state");
      assert (!(locked_q && trial_q))
        else $error("prbs7_check: trial running while locked");
    end
  end
`endif

endmodule
