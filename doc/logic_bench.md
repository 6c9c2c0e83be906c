# Logic bench

The logic bench closes the bring-up loops of islenta_logic around the cycle model. cocotb
runs the RTL on Icarus under a thin wrapper (`logic/bench/islenta_tb.sv`) that gathers the 57
DAC lines, ctle_code, trim_short and the sequencer state into one probe vector. On every
falling edge of the 125 MHz word clock the bench reads that probe, hands the lines and
controls to `CycleModel.step` and drives the returned 384-bit word onto word_i, so the model
sees the decoder's lines and never a code.

The far end keeps its own timetable and never looks at trim_short. It sends PRBS7 until
the program's first start, idles for the next 250 word clocks (2 µs, which covers the
trim's 170), and then sends PRBS7 through the alignment, the wait and every CTLE code's
search, as a link partner told out of band would. The trim needs that idle spell. Its
short is a switch across the termination of about 300 Ω, so about 87% of a signal still
reaches the slicers, and a partner that sends during the trim moves the 50% point. The
sequencer's "input not idle" check is the guard, which trim_data_present shows. The bench
clock sits at one set phase for every CTLE code. Before the cases, the runner makes the
model's choice on each corner file in a worker process (`cycle.clock_phase_eyes`, which
`python -m model choose` also runs), and every case on that file samples all codes at the
best instant of the model's own code. The same eyes give the statistical sub-eyes at that
instant, which the runner hands to the cases at 800 mVppd.

The C training program (`logic/sw`) is the firmware. The bench starts it as a child process
and turns each of its requests into an APB transfer. The program blocks on every answer,
so the bench can read its next request with a plain blocking read. It sets what it is asked
to, runs the sequence and the CTLE sweep (Islenta logic, "Choosing the CTLE code"),
polling STATUS with its own bounded poll count in every run, reads CAUSE, the trained
codes, TRIM, SPAN and ERR, writes each trained code back and reads everything again.

## Pipe protocol

Requests go from the program's standard output, answers to its standard input, one line each.
Addresses and data are hexadecimal.

| Request | Answer | Meaning |
|---|---|---|
| `R aa` | `dddddddd`, or `ERR` on pslverr | APB read of byte address aa |
| `W aa dddddddd` | `OK`, or `ERR` on pslverr | APB write |
| `I n` | `OK` | n word clocks pass |
| `name = value` | none | one result, a decimal integer |

| Exit status | Meaning |
|---|---|
| 0 | the run ended and printed its results, whether the sequence passed or failed |
| 2 | bad option |
| 3 | an answer is missing, too long or garbled |
| 4 | the device is not ready (wrong ID, sequence already running, a setting refused or read back changed, a read refused) |

The bench fails a case when the program exits non-zero or sends a line it cannot read.

## Program options and results

| Option | Effect |
|---|---|
| `--ctle` N | trains at that CTLE code alone, with one start and no sweep |
| `--to-trim`, `--to-align`, `--to-wait`, `--to-search`, `--to-check`, `--search-wait`, `--dwell`, `--min-span` N | writes that register before the start and reads it back |
| `--polls` N | STATUS reads in each run before the program gives up (default 2000) |
| `--poll-words` N | word clocks between STATUS reads (default 64) |
| `--during` STATE,REGISTER,VALUE | writes VALUE to ctrl, dac0, dac1, dac2 or ctle the first time a run is seen in STATE, reading STATUS just after the write and LOCKS before it and 32 words after it |

| Result | Meaning |
|---|---|
| passed, finished | the last run ended in done, or in done or fail, within the poll count |
| starts | starts written, the whole sequence and the searches alone |
| ctle_code | the CTLE register at the end |
| smallest_span_codeK | the score of CTLE code K in the sweep, −1 where it was not searched |
| state, shift, locked, refused | STATUS fields at the end |
| cause, cause_state, cause_slicer | CAUSE fields |
| codeS, trimS, span_lowS, span_highS, errorsS | DAC, TRIM, SPAN and ERR of slicer S |
| locks_before, locks_after | LOCKS before the start and at the end |
| during_written, during_refused, during_flagged, during_locks_change | the write during the sequence, its pslverr, STATUS.refused after it, and LOCKS across it |
| trial_errors, trial_ones, trial_bubbles | TRIAL fields at the end, the sums of the last lock trial |
| readback_errors | registers that read differently the second time, plus refused write-backs |
| centre_errors | trained codes other than the span's (low + high) / 2, rounded down, after a pass |

## Cases

Every case is one cocotb test in its own simulator process, folder and log, with seed 1.
Cases named after a corner file run on that file (model/corners). The others run on the
typical corner file, and those that are about something other than the CTLE choice train
at the fixed code 3 (`--ctle 3`) to save simulation time. For the same reason the cases
about the search alone wait 64 words instead of 60 µs after the lock: the partner idles for
2 µs, which moves the couplings' baseline by about 0.4 % of a level step. The dac1 cases
wait 128 words, two of the program's polls, so that one poll falls in the wait and makes
its write there.

| Case | Set-up | Passes when |
|---|---|---|
| train_CORNER_LAUNCH | the logic's own CTLE choice at 800, 600 and 400 mVppd | done, cause none, no check errors, codes at the span centres |
| centring_CORNER_LAUNCH | the same run | every threshold (lines through the model's weights, less the slicer offset) within 10% of its decision sub-eye height of the centre |
| partner_sending | the run train_typical_800 | training passes with one trim, the partner sent PRBS7 on every word after its idle spell, and every CTLE code was searched while it sent |
| small_swing_CORNER | 100 mVppd, baseline wait 64 words | the sequence ends in "span too narrow" or "no error-free code" in search, or in "no lock" in align with no lock trial whose MSB stream was error-free, and 100 mVppd lies below 0.8 of the boundary |
| boundary_CORNER | 1.2 times the boundary launch, baseline wait 64 words | training passes |
| trim_data_present | the partner never idles | cause "input not idle" in trim, after one start |
| trim_rail_high, trim_rail_low | offset of +0.36 V on the middle and −0.36 V on the upper slicer | cause "trim at rail" on that slicer, trim code 255 or 0 |
| dac1_forced_0, dac1_forced_255 | from the wait on, the model's dac1 lines held at the code, and the same code written to DAC1, baseline wait 128 words | the write is refused, exactly one lock, and cause "no error-free code" in search on the middle slicer |
| relock_during_search | CTRL.lock written in the first search, with the sweep | the write refused and STATUS.refused set, LOCKS unchanged across the attempt, training passes |
| relock_unaffected | | the same CTLE code as train_typical_800, and every code within one code of its codes |
| swapped_lines | out[1] and out[2] exchanged in every word, TO_ALIGN at 1250 word clocks | cause "no lock" in align, no trial locked, and at least one trial had an error-free MSB stream |
| swapped_lines_every_slicer | out[4s+1] and out[4s+2] exchanged in every slicer, TO_ALIGN at 1250 word clocks | cause "no lock" in align, and no trial locked |
| constant_then_prbs | a constant +3 for 40 µs after the idle spell, then PRBS | training passes, and the search starts at least 60 µs after the lock |
| timeout_STATE | that state's time-out register at 2 word clocks (baseline wait 64 words for search and check) | cause "time-out" in that state |
| decoder | all 256 codes written to each DAC register while idle | the 19 lines equal u[k] = (code[7:4] > k), b = code[3:0], and the register reads back |
| search_needs_lock | CTRL.search after the decoder case, with no lock since reset | fail with "no lock" in search |
| readback | all training runs | no trained code reads back changed, and the lines equal the codes |
| checker | the checker test (`make checker`), without the model | `checker_mismatches = 0` |

The sub-eye that the centring and the boundary use is the decision sub-eye: the noiseless
PRBS7 sub-eye of the cycle model at the set instant (aperture-averaged cursors, couplings
settled, the CTLE's DC curve), with each sample moved half the decision band towards the
previous decision, as the flip-flop holds it. Where the worst samples of an edge follow an
unlike decision the band narrows the sub-eye, and where they follow a like one it widens
it, so the band can also move the centre.

MIN_SPAN's 8 codes, about 19 mV error-free at 2.4 mV a code, protect a decision sub-eye of
about 24 mV. The boundary launch of a corner file is the launch at which the widest CTLE
code's smallest decision sub-eye equals those 8 codes (at the file's mean unary weight over
16) plus 4.6 mV. The 4.6 mV is the noise that a search takes off a sub-eye: a code counts
4096 symbols, in which the worst PRBS7 neighbourhood of each level occurs about 32 times,
and 1 mV rms noise then reaches about 2.3 sigma on each side. The half band does not scale
with the launch, so the boundary is found by bisection to 0.1 mVppd. The bench prints the
boundary of every file as CORNER_boundary_mvppd.

At 100 mVppd the counts give one of three causes. With the sub-eyes open by less than the
noise, the search ends in a narrow span or finds no clean code. With the middle sub-eye
under the band, as on the fast file, the MSB stream errs in every lock trial and the
alignment ends in "no lock" at its time-out.

The refused lock write in relock_during_search pauses the program for 32 words, so its later
starts, and the noise that each search code sees, fall at other times than in
train_typical_800. A span's end can then move by one code, which relock_unaffected allows.

With codes held at a rail the middle slicer's output is constant, which a checker that
locked again during the search would read as error-free. The dac1 cases show that the
sequence still fails, because the checker locks once and its predictor free-runs.

In both swapped-lines cases the bench records every lock trial from the checker's own
registers as the checker ends it. out[1] and out[2] belong to the lower slicer, so the MSB
stream stays intact and a trial with no MSB error shows that only the bubbles refused the
lock. The TRIAL fields that the program reads at the end are printed as
swapped_lines_bubbles, and the bubbles of the trial that locked each training as
CORNER_LAUNCH_lock_bubbles.

The bench prints `PASS name` or `FAIL name` for each, then `failures`,
`small_swing_reported` (1 when every corner file's small swing ended in failure with a
cause), `readback_errors` and, from the reset test, `unknown_outputs`, with each corner
file's model code and set sampling instant, and each training's CTLE code, codes,
training_us and threshold errors. A case that did not run counts as a failure, and the
bench then exits non-zero.

## Running it

| Command | What it does |
|---|---|
| `make venv` | the project's virtual environment, with cocotb from `logic/bench/requirements.txt` |
| `make -C logic bench` | builds the register files, the program and the simulator and runs every case, under `BENCH_DIR` (default `$SIGNOFF_DIR`, else `build/logic_bench`), `JOBS` cases at a time (default 4) |
| `build/venv/bin/python logic/bench/run_bench.py --out DIR --cases REGEX` | only the cases whose first verdict matches REGEX; the cross-case checks then fail if their cases did not run |
| `make -C logic train PARAMS=FILE TRAIN_DIR=DIR [CTLE=N] [SAMPLING_PS=T]` | one training on a corner file, writing `DIR/train.json` and `DIR/trace.txt`; without CTLE the logic chooses the code, without SAMPLING_PS the cycle model samples at its set phase |
| `build/venv/bin/python scripts/plot_training.py DIR/trace.txt OUT.png` | the DAC codes and the state against model time |

train.json holds passed, cause, cause_state, codes, lines (u0..u14, b0..b3 of each slicer as
the decoder holds them after training), ctle_code, smallest_spans (the sweep's score of each
code), trim_codes, training_us (model time from the first start write to the last done or
fail), shift, slicer_offset_v and sampling_time_s of the run, with the parameter file and
the seed.

## Results

These figures come from the model, not from transistors: `make -s -C logic bench JOBS=2`
on the tree of commit 4be8b47, on the committed corner files (model/corners), which are
fits of the netlists of commit a6aa9c3. The cycle model adds 1 mV rms of noise and draws
each slicer's offset from seed 1, and every CTLE code is sampled at the corner file's set
instant. Every case passed (`failures = 0`), with `small_swing_reported = 1`,
`readback_errors = 0`, `unknown_outputs = 0` and no checker mismatch.

| Corner file | Model's code | Set instant (ps) | Logic's code at 800, 600, 400 mVppd | training_us at 800, 600, 400 | Threshold error (% of decision sub-eye) at 800, 600, 400 | Boundary (mVppd) |
|---|---|---|---|---|---|---|
| typical | 2 | 863.77 | 2, 2, 2 | 213.4, 174.4, 143.3 | 0.49, 1.46, 2.95 | 192.2 |
| slow | 1 | 873.05 | 1, 1, 1 | 302.6, 241.8, 179.3 | 1.54, 2.12, 3.34 | 153.6 |
| slow_cold | 2 | 871.09 | 2, 2, 2 | 244.9, 194.2, 144.6 | 1.37, 0.83, 3.26 | 184.0 |
| fast | 2 | 857.91 | 2, 2, 2 | 191.9, 160.9, 122.6 | 0.24, 1.31, 3.86 | 216.6 |
| typical_hot | 2 | 863.77 | 2, 2, 2 | 224.8, 176.6, 138.6 | 0.30, 1.60, 1.06 | 167.2 |

At 800 mVppd the smallest spans of codes 0 to 3 were 4, 30, 48, 41 codes at typical and
16, 46, 47, 38 at slow, where code 1 wins because code 2 leads by less than the two codes
that a code of more boost must beat. The logic's choice agrees with the model's on every
file at every swing. At 400 mVppd codes 2 and 3 score 21 and 21 on the typical file and
18 and 19 on the fast file, and code 2 wins on both. The slow files take a fifth search,
because their winner, code 1, is not the last code searched. Against the statistical eye
at 1e-12 at the same instant, the thresholds trained at 800 mVppd lie 0.85 to 4.0 % of a
sub-eye from the centres.

| Figure | Value |
|---|---|
| small swing, 100 mVppd | "span too narrow" in search on slow and typical_hot, "no error-free code" in search on typical, slow_cold and fast |
| boundary case, 1.2 times the boundary (184 to 260 mVppd) | trained on every file, smallest span of the winning code 9 to 11 codes |
| bubbles in the trial that locked | 0 in every training |
| lock trials in swapped_lines, bubbles in those with an error-free MSB stream | 78, 64 to 66 |
| time in align, with 40 µs of a constant +3 after the idle spell | 55.7 µs |
| search start after the lock | 60.008 µs |
| relock_during_search against train_typical_800 | CTLE code 2 in both, codes 63, 127, 190 in both |

![Training trace on the committed slow corner file](logic_training_slow.png)

The trace was drawn by `scripts/plot_training.py` from the trace of one training on the
committed slow corner file through `training::train` (bench/lib/training.tcl, which runs
`make -C logic train` at the model's set instant of 875.00 ps), on the working tree of
branch logic with the RTL and training code of commit a20ebc5. It shows the whole sequence
at code 3, the searches alone at codes 0, 1 and 2, and the second search at code 1, which
won with a smallest span of 58 codes. The search at code 0 ends within a few microseconds,
because a span of 7 codes is narrower than MIN_SPAN. That training took 292.6 µs, and the
eye at its lines gave a phase window of 0.3562 UI and a threshold error of 2.30 %.

## Run time

The bench simulates about 526,000 word clocks (4.2 ms of model time), 382,000 of them in
the 15 corner trainings, whose 60 µs baseline wait is the logic's own SEARCH_WAIT and
stays. Every word clock costs three things: Icarus evaluating the RTL (about 0.2 ms in a run
of the RTL alone on 20,000 changing words, about half of it in the checker's seven counts of
128 bits), one step of the cycle model, and the trips through cocotb's scheduler. Before the changes below, a profile of train_typical_400 (18,321
word clocks) found seven trips through Python a word clock (the clock's two edges and their
writes in a Python coroutine, the program's idle spells counted edge by edge, the scheduled
write of each word, the model loop's falling edge) and 32 GPI debug messages a word clock
that Python discarded. Outside the cases, the runner spent about 20 CPU s on each corner
file's choice of phase, which computed the chosen code's eye twice, and each case at 800
mVppd computed one more eye for its statistical figure.

| Change | Effect |
|---|---|
| the clock in the simulator (`impl="gpi"`), the word written at once, the program's idle spells as one timer, the model loop on a timer of one word clock, `GPI_LOG_LEVEL=INFO` | 1.2 trips through Python a word clock instead of 7, and no debug messages |
| the cycle model's step (cached reversed cursors for one correlation each, one interpolation for the CTLE curve, no gather where no sample lies in the band) | about a third less time a step, with bit-identical words on 3000 mixed steps of two corner files |
| `cycle.clock_phase_eyes`, in the runner's own worker processes | four eyes a corner file instead of five, and no eye in the cases |
| dac1 cases wait 128 words instead of 7500 | 14,700 fewer word clocks |

No case was dropped. Every training and every case whose set-up did not change printed
the same codes, spans, causes and training times before and after the changes. CPU time on
this machine varies with its load, so the figures below come from runs with `--jobs 1` on
the same machine within the same hour, with the load named.

| Run | Code | Load | CPU, user and system | Wall |
|---|---|---|---|---|
| before the changes, `failures = 3` | commit a397db8 | 2.5 rising to 9 | 862 s and 23 s (14.8 min) | 15.7 min |
| the clock, writes, timers, dac1 waits and the faster step, `failures = 0` | working tree at commit 1da5c0c | about 9.4 | 659 s and 24 s (11.4 min) | 14.7 min |
| the planted fault, `failures = 39` | commit fb3eb18 with the patch | 10 to 11 | 571 s and 15 s (9.8 min) | 10.8 min |
| after the changes, `failures = 0` | commit fb3eb18, `JOBS=1 signoff sim signoff/islenta.toml logic --corner typical -j 1` | about 9 | 515 s and 14 s (8.8 min) | 9.0 min |

In the last run the five choices of phase took 99 s of wall time (about 20 s a corner file
for its four eyes) and the 40 cases 437 s, of which about a second each is start-up. One
case timed alone, back to back with the code before the changes, shows the per-word gain
more cleanly: train_typical_400 (18,321 word clocks) took 26.9 CPU s at commit a397db8 and
14.2 CPU s with the clock, write and idle changes, 1.47 against 0.78 CPU ms a word clock
with its start-up. An earlier run at commit 773fe10 (six corner files, JOBS=4, load 11 to
15) had taken 20.9 CPU minutes. Signoff runs the bench twice in CI, once for the planted
fault, so the last two runs above come to about 18.6 CPU minutes of the 4 CPU hours that
the whole CI run may take.

## Planted fault

With `tests/faults/search_lower_edge.patch` applied to a copy of commit fb3eb18, the search
leaves each code at the lower edge of its span. The whole bench (`run_bench.py --jobs 1`)
gave `failures = 39`: all 15 trainings, which ended with every code at the lower edge of
its span (the program's centre check refuses them, and train_typical_hot_400 also ended in
"errors in final check"), all 15 centrings at 41 to 48 % of the decision sub-eyes, the five
boundary cases, partner_sending, relock_during_search, relock_unaffected and
constant_then_prbs. The small swing, the trim, dac1, swapped-lines, time-out and decoder
cases passed, because they end before a code is set or do not look at the codes.
