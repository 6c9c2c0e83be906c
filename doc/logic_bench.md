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
clock sits at one set phase for every CTLE code. Before the cases, the bench runs `python
-m model choose` on each corner file, and every case on that file samples all codes at the
best instant of the model's own code.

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
2 µs, which moves the couplings' baseline by about 0.4 % of a level step.

| Case | Set-up | Passes when |
|---|---|---|
| train_CORNER_LAUNCH | the logic's own CTLE choice at 800, 600 and 400 mVppd | done, cause none, no check errors, codes at the span centres |
| centring_CORNER_LAUNCH | the same run | every threshold (lines through the model's weights, less the slicer offset) within 10% of its PRBS7 sub-eye height of the centre |
| partner_sending | the run train_typical_800 | training passes with one trim, the partner sent PRBS7 on every word after its idle spell, and every CTLE code was searched while it sent |
| small_swing_CORNER | 100 mVppd, baseline wait 64 words | the sequence ends in "span too narrow" in search, and 100 mVppd lies below 0.8 of the boundary |
| boundary_CORNER | 1.2 times the boundary launch, baseline wait 64 words | training passes |
| trim_data_present | the partner never idles | cause "input not idle" in trim, after one start |
| trim_rail_high, trim_rail_low | offset of +0.36 V on the middle and −0.36 V on the upper slicer | cause "trim at rail" on that slicer, trim code 255 or 0 |
| dac1_forced_0, dac1_forced_255 | from the wait on, the model's dac1 lines held at the code, and the same code written to DAC1 | the write is refused, exactly one lock, and cause "no error-free code" in search on the middle slicer |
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

MIN_SPAN's 8 codes, about 19 mV error-free at 2.4 mV a code, protect a PRBS7 sub-eye of
about 24 mV. The boundary launch of a corner file is the launch at which the widest CTLE
code's smallest PRBS7 sub-eye, at the set sampling instant, equals those 8 codes (at the
file's mean unary weight over 16) plus 4.6 mV. The 4.6 mV is the noise that a search takes
off a sub-eye: a code counts 4096 symbols, in which the worst PRBS7 neighbourhood of each
level occurs about 32 times, and 1 mV rms noise then reaches about 2.3 sigma on each side.
The sub-eyes are computed at 800 mVppd and scaled, because the CTLE's DC curve is linear at
these swings. The bench prints the boundary of every file as CORNER_boundary_mvppd.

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

These figures come from the model, not from transistors: one run of `make -C logic bench`
(JOBS=4) at commit 773fe10 on the committed corner files (model/corners, as they stood at
that commit, before the corner files gained the decision band; the typical_cold file has
since been removed until `make drift-corners` refits it). The cycle model adds 1 mV rms of noise and draws each slicer's offset from
seed 1, and every CTLE code is sampled at the corner file's set instant. Every case passed
(`failures = 0`), with `small_swing_reported = 1`, `readback_errors = 0`, `checker_mismatches
= 0` and `unknown_outputs = 0`.

| Corner file | Model's code | Set instant (ps) | Logic's code at 800, 600, 400 mVppd | training_us at 800, 600, 400 | Threshold error (% of PRBS7 sub-eye) at 800, 600, 400 | Boundary (mVppd) |
|---|---|---|---|---|---|---|
| typical | 2 | 859.86 | 2, 2, 2 | 214.3, 179.0, 143.2 | 0.69, 1.74, 0.45 | 166.7 |
| slow | 1 | 875.00 | 1, 1, 1 | 292.6, 235.2, 176.4 | 1.12, 1.29, 2.47 | 133.6 |
| slow_cold | 1 | 873.05 | 1, 1, 1 | 284.2, 228.8, 172.9 | 1.15, 1.64, 2.61 | 139.5 |
| fast | 2 | 854.00 | 2, 2, 2 | 188.1, 158.8, 129.6 | 0.33, 3.06, 0.88 | 190.6 |
| typical_cold | 2 | 859.38 | 2, 2, 2 | 211.9, 177.0, 142.5 | 1.88, 0.35, 3.79 | 170.3 |
| typical_hot | 2 | 861.82 | 2, 2, 2 | 219.7, 182.6, 145.3 | 0.99, 1.63, 3.55 | 164.4 |

At 800 mVppd the smallest spans of codes 0 to 3 were 0, 35, 45, 33 codes at typical and 7,
58, 42, 27 at slow, so the logic's choice agrees with the model's on every file. The
slow files take a fifth search, because their winner, code 1, is not the last code searched.
Against the statistical eye at 1e-12 at the same instant, the thresholds trained at 800
mVppd lie 1.5 to 3.4 % of a sub-eye from the centres.

| Figure | Value |
|---|---|
| small swing, 100 mVppd, smallest span at the best code | 4 or 5 codes, "span too narrow" on every file |
| boundary case, 1.2 times the boundary (160 to 229 mVppd) | trained on every file, smallest span 9 or 10 codes |
| bubbles in the trial that locked | 0 in every training |
| lock trials in swapped_lines, bubbles in those with an error-free MSB stream | 78, 64 to 66 |
| time in align, with 40 µs of a constant +3 after the idle spell | 58.3 µs |
| search start after the lock | 7501 word clocks (60.008 µs) |
| relock_during_search against train_typical_800 | CTLE code 2 in both, codes 61, 127, 192 against 61, 128, 192 |

The run took 20.9 CPU minutes (1222 s user and 33 s system) and 18.5 minutes of wall time,
four cases at a time on a shared machine whose load stood between 11 and 15 on its 8 cores.
The cases simulated 4.62 ms of model time in all, about 1.6 CPU ms a word clock. The six
runs of `python -m model choose` took about 20 CPU s each. The trainings dominate: one at
800 mVppd simulates 190 to 295 µs, and the 18 corner trainings together 3.4 ms.

![Training trace on the committed slow corner file](logic_training_slow.png)

The trace was drawn by `scripts/plot_training.py` from the trace of one training on the
committed slow corner file through `training::train` (bench/lib/training.tcl, which runs
`make -C logic train` at the model's set instant of 875.00 ps), on the working tree of
branch logic with the RTL and training code of commit a20ebc5. It shows the whole sequence
at code 3, the searches alone at codes 0, 1 and 2, and the second search at code 1, which
won with a smallest span of 58 codes. The search at code 0 ends within a few microseconds,
because a span of 7 codes is narrower than MIN_SPAN. That training took 292.6 µs, and the
eye at its lines gave a phase window of 0.3562 UI and a threshold error of 2.30 %.

## Planted fault

With `tests/faults/search_lower_edge.patch` applied to a copy of the working tree at commit
8495d67, the search leaves each code at the lower edge of its span. The cases
train_typical_800, train_slow_400, relock_during_search and constant_then_prbs, run alone
(`run_bench.py --cases`), gave `failures = 8`. The trainings ended in done with every code
at the lower edge of its span, which the program's centre check refuses, centring found the
thresholds 45 to 47 % of their PRBS7 sub-eyes from the centres, and the sweep's run at code
3 scored 0 in each. relock_unaffected failed with them. The whole bench was
not run on the patched copy.
