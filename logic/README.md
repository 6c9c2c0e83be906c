# Islenta logic

The logic runs on the 125 MHz word clock (ck4 divided by 32) and has a single clock domain.
It takes the twelve deserialiser words as one 384-bit word, trains the three slicer
thresholds, and drives the 57 static DAC lines, the CTLE code and trim_short. Every output
comes from a flop. The reset is asynchronous and active low, and its release must be
synchronous to clk_i.

| Block | Function |
|---|---|
| apb_regs | register block on a zero-wait-state APB port |
| thr_decode | one for each DAC: code[7:4] to 15 unary lines (u[k] = code[7:4] > k), code[3:0] passed to the binary lines, both held in flops |
| word_align | reorders the lines into symbol order and moves the word boundary by 0 to 3 symbols, taken from the end of the previous word |
| prbs7_check | locks on the middle slicer's MSB stream when the three slicers give thermometer codes, predicts every slicer's bit and counts ones and errors of each slicer in each word |
| bringup_seq | trim, alignment, baseline wait, threshold search and final check, with a time-out in every state |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk_i, rst_ni | in | word clock, reset |
| psel_i, penable_i, pwrite_i, paddr_i[7:0], pwdata_i[31:0] | in | APB |
| prdata_o[31:0], pready_o, pslverr_o | out | APB, pready_o is always high |
| word_i[383:0] | in | bit 32·l + n is line out[l] at ck4 cycle n, n = 0 earliest |
| dac0_u_o[14:0], dac0_b_o[3:0] | out | lower slicer's DAC lines |
| dac1_u_o[14:0], dac1_b_o[3:0] | out | middle slicer's DAC lines |
| dac2_u_o[14:0], dac2_b_o[3:0] | out | upper slicer's DAC lines |
| ctle_code_o[1:0] | out | CTLE bank step |
| trim_short_o | out | shorts the CTLE input |

## Registers

The register map is given once, in `registers.txt`, with one row for each field and one
for each named value of STATUS.state and CAUSE.cause. `make regs` runs `regs.tcl`, which
checks the table and writes the SystemVerilog package, the C header for the training code
and the Python constants for the bench into the build folder. Nothing generated is kept in
the repository.

Read data and the error of a transfer are taken in its setup phase. Unmapped addresses and
writes to read-only registers end with pslverr. While the sequence runs, a write to a DAC
register and a CTRL write with any bit set are refused: they end with pslverr, change
nothing and set STATUS.refused, which the next start or search clears.

| Register | Reset | Reason |
|---|---|---|
| DAC0..2 | 128 | the middle of the range, near zero threshold |
| CTLE | 3 | the top code, which gives the specified boost |
| SEARCH_WAIT | 7500 | 60 µs, six time constants of the 100 nF couplings against 100 Ω |
| DWELL settle | 4 words | with the three words of the logic's pipeline, far more than six time constants of the DAC's reference filter (612 Ω across 2.4 pF, 1.5 ns) pass before the first counted symbol, even if the deserialiser adds a word |
| DWELL search | 32 words | 4096 symbols a clean code, and 41 word clocks a clean code in all |
| DWELL trim | 8 words | 1024 symbols, which resolves the 50% point well inside one code |
| MIN_SPAN | 8 codes | about 19 mV error-free at 2.4 mV a code, the span that a decision sub-eye (the PRBS7 sub-eye with the flip-flop's band against the previous decision) of about 24 mV leaves once 1 mV rms of noise has taken about 4.6 mV off it over a search code's 4096 symbols; a 40 mV sub-eye, the smallest that the specification allows, leaves about 14 clean codes |
| TO_TRIM, TO_CHECK | 1250 | 10 µs, seven and thirty times the 170 and 41 word clocks they need |
| TO_ALIGN | 12500 | 100 µs, so that the couplings can recover from a long constant symbol before the first clean lock |
| TO_WAIT | 12500 | 100 µs, above SEARCH_WAIT |
| TO_SEARCH | 37500 | 300 µs, which covers a scan of every code of all three slicers at the full count (31,488 word clocks) |

TRIAL is read-only and holds the sums of the last lock trial, so firmware can tell an
alignment that failed on MSB errors from one that failed on bubbles.

## Sequence

A write of CTRL.start from idle, done or fail clears the results and the checker's lock and
starts the sequence. A write of CTRL.search from idle, done or fail clears the results,
keeps the trim codes and the checker's lock, and runs the search and the final check alone,
so that the training code can search again at another CTLE code without a second trim. If
the checker is not locked, it fails at once with "no lock" in search. Each measurement sets
the codes, waits for the settle words and three more words for the logic's own pipeline,
and then sums ones or errors of every slicer over the counted words. A search code ends its
count at the first word in which the searched slicer errs, because one error decides it.

- **Trim.** trim_short is high. All three slicers are bisected together from code 128, MSB
  first, and each bit is kept while at least half of the symbols are ones. A result of 0
  or 255 fails with "trim at rail". Four codes below the result at least 7/8 of the symbols
  must be ones and four codes above at most 1/8, or the sequence fails with "input not
  idle".
- **Align.** trim_short goes low and each DAC is set to its trim code. The sequencer then
  makes one lock trial at each shift in turn (0, 1, 2, 3, 0, ...). A trial seeds the predictor with the
  last seven MSBs of a word and sums, over the next four words, the MSB errors, the MSB
  ones and the bubbles. A bubble is a symbol whose three bits are not a thermometer code
  (t0 < t1 or t1 < t2). The trial locks on no error, 40 to 60% ones (205 to 307 of 512)
  and at most 8 bubbles, and an all-zero seed is rejected at once. TRIAL holds the three
  sums of the last trial.
- **Wait.** SEARCH_WAIT word clocks pass after the lock while the predictor free-runs.
- **Search.** The slicers are searched in the order 0, 2, 1. An outer slicer steps outward
  from its trim code, the lower one down and the upper one up, one code at a time over the
  whole range. Its span is the first clean run it meets, which ends at the first erroring
  code beyond it or at the rail. If no code up to the rail is clean, the sequence fails with
  "no error-free code". The middle slicer starts at its trim code, which must be clean or
  the sequence fails with "no error-free code". Its scan goes up to the first erroring
  code, and then down from the lowest clean code to the first erroring code below. The
  clean run is the span (SPAN0..2), and the code is set to (low + high) / 2, rounded down.
  A span narrower than MIN_SPAN fails with "span too narrow".
- **Check.** All three trained codes are measured once more. Any error fails with "errors
  in final check", and the counts stay in ERR0..2. Otherwise the sequence ends in done, and
  the trained codes stay in DAC0..2.

The checker locks only when the sequencer asks in align, or on a CTRL.lock write while the
sequence is not running, and the same rule applies to both. Its predictor then free-runs,
so a dead stream during the search shows as errors instead of a fresh lock.

Because a boundary shift moves the whole stream, lines in time order lock at the first
shift tried. Lines of the middle slicer out of order (out[4s+1] and out[4s+2] swapped in
every slicer, for example) give MSB errors at every shift. Lines of an outer slicer out of
order leave the MSB stream intact, and the bubbles refuse them instead. With all three
thresholds at their trim codes, the slicers decide alike on every symbol, which lies at
least half a level step from zero, so a healthy slice shows no bubble. With out[1] and
out[2] swapped, the lower slicer's bits of symbols 4n + 1 and 4n + 2 change places, which
gives a bubble wherever those two symbols differ in sign, about 64 in a trial.

Every state counts word clocks from its entry, and reaching its TO register fails with
"time-out" and that state. In align, a time-out after every shift has failed a trial is
reported as "no lock" instead. After a failure the DAC registers keep the codes applied at
that moment.

## Timing at the reset values

These figures are counted from the RTL.

| Step | Word clocks |
|---|---|
| one measurement | 3 + settle + counted words + 2 |
| trim step | 17 |
| trim, 8 steps and 2 checks | 170 |
| align, when the first trial locks | 16 |
| baseline wait | SEARCH_WAIT + 1 |
| clean search code | 41 |
| erroring search code, decided in its first counted word | 10 |
| final check | 41 |

An outer slicer costs its span at 41 word clocks a code and the erroring codes between its
trim code and its span at about 10 each. On the typical corner file at 800 mVppd and CTLE
code 2, spans of 48, 45 and 48 codes and about 90 erroring codes give about 6,700 word
clocks (54 µs) of search and check.

## Choosing the CTLE code

The training code (`sw/train.c`) chooses the CTLE code on the slice's own counts. It starts
the whole sequence at code 3, the reset value, whose eye is open on every corner file, so
that the trim and the alignment run on a working stream. It then writes codes 0, 1 and 2
in turn and starts the search alone at each. A code scores the narrowest of its three
spans. A search that fails with "span too narrow" scores the span that failed, and any
other failure in the search or the check scores 0. The winner is the code of least boost
whose score is within two codes of the highest, among the codes whose search passed (among
all codes where none passed). Each span's two ends are found to a code, so spans that close
are not told apart, and the lower boost amplifies less noise and crosstalk. On the slow
corner file codes 1 and 2 score 46 and 47, and code 1 leaves the wider clock-phase window
on transistors (Islenta, "Clock-phase sweep on transistors"). Unless the winner was the last code searched, the
program writes it and searches once more, so the trained codes and the final check belong
to the code that stays. A failure in trim, align or wait ends the sweep at once.

The trim needs an idle partner, and the sweep a sending one. The trim's short is a switch
across the termination of about 300 Ω, which the pad's capacitance keeps that small, so
about 87% of a signal still reaches the slicers. A partner that sends during the trim
therefore moves its result, and the "input not idle" check is the guard. The searches
need no idle spell, so the partner idles once, for the trim, and sends from then on.

One trim, one alignment and one baseline wait, then four or five searches, take about 220
to 260 µs at 800 mVppd on the committed corner files, inside the 500 µs stretch row.

## Make targets

All outputs go to `build/logic` under the project root, or to the folder given as `BUILD=`.

| Target | What it does |
|---|---|
| `make regs` | generates the package, header and constants |
| `make lint` | Verilator `-Wall`, with the single waiver of `lint.vlt` for the package's unused constants |
| `make synth` | Yosys with `read_slang` to generic cells, fails on a latch, a logic loop or any other problem that `check` finds, and prints `cells = N` and the longest path in cells of the flattened design, `longest_path = N` |
| `make reset` | the reset test in Icarus, which prints `unknown_outputs = N` |
| `make checker` | the checker test in Icarus, which prints `checker_mismatches = N` |
| `make bench` | the logic bench on the model |

The reset test holds the reset for eight clocks while every input takes random values from
a fixed seed, so that only the state that reset must clear starts unknown. It then checks
every output, reads all 64 word addresses and checks prdata_o and pslverr_o after each
read. A test that cannot compile, or whose read of ID returns the wrong value, exits
non-zero without a figure.

The checker test feeds PRBS7 words in line order and locks through CTRL.lock, which must
give a trial with no error, 256 to 260 ones and no bubble. After 5000 clean words it flips
1, 2 and 3 symbols of the lower, middle and upper slicer in each of 100 words, and the
checker must count exactly 100, 200 and 300 errors. With out[1] and out[2] swapped a trial
must then fail with 32 to 34 bubbles, and the lock must return once the lines are restored.
