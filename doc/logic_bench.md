# Logic bench

The logic bench closes the bring-up loops of islenta_logic around the cycle model. cocotb
runs the RTL on Icarus under a thin wrapper (`logic/bench/islenta_tb.sv`) that gathers the 57
DAC lines, ctle_code, trim_short and the sequencer state into one probe vector. On every
falling edge of the 125 MHz word clock the bench reads that probe, hands the lines and
controls to `CycleModel.step` and drives the returned 384-bit word onto word_i, so the model
sees the decoder's lines and never a code. The far end is idle while trim_short is high, as
a link partner told out of band would be, and sends PRBS7 otherwise.

The C training program (`logic/sw`) is the firmware. The bench starts it as a child process
and turns each of its requests into an APB transfer. The program blocks on every answer,
so the bench can read its next request with a plain blocking read. It sets what it is asked
to, starts the sequence, polls STATUS with its own bounded poll count, reads CAUSE, the
trained codes, TRIM, SPAN and ERR, writes each trained code back and reads everything again.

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
| `--ctle`, `--to-trim`, `--to-align`, `--to-wait`, `--to-search`, `--to-check`, `--search-wait`, `--dwell`, `--min-span`, `--expect-outer` N | writes that register before the start and reads it back |
| `--polls` N | STATUS reads before the program gives up (default 2000) |
| `--poll-words` N | word clocks between STATUS reads (default 64) |
| `--during` STATE,REGISTER,VALUE | writes VALUE to ctrl, dac0, dac1, dac2 or ctle once the sequence is seen in STATE, reading LOCKS before the write and 32 words after it |

| Result | Meaning |
|---|---|
| passed, finished | STATUS ended in done, or in done or fail, within the poll count |
| state, shift, locked, refused | STATUS fields at the end |
| cause, cause_state, cause_slicer | CAUSE fields |
| codeS, trimS, span_lowS, span_highS, errorsS | DAC, TRIM, SPAN and ERR of slicer S |
| locks_before, locks_after | LOCKS before the start and at the end |
| during_written, during_refused, during_locks_change | the write during the sequence, its pslverr, and LOCKS across it |
| trial_errors, trial_ones, trial_bubbles | TRIAL fields at the end, the sums of the last lock trial |
| readback_errors | registers that read differently the second time, plus refused write-backs |
| centre_errors | trained codes other than the span's (low + high) / 2, rounded down, after a pass |

## Cases

Every case is one cocotb test in its own simulator process, folder and log. Cases other than
the corner runs use the typical corner's parameters with seed 1.

| Case | Set-up | Passes when |
|---|---|---|
| decoder | all 256 codes written to each DAC register while idle | the 19 lines equal u[k] = (code[7:4] > k), b = code[3:0], and the register reads back |
| train_CORNER | default registers, CTLE code 3 | done, cause none, no check errors, codes at the span centres |
| centring_CORNER | the same run | every threshold (lines through the model's weights, less the slicer offset) within 10% of its PRBS7 sub-eye height of the centre |
| small_swing | 200 mVppd launch | the sequence ends in fail with a cause |
| trim_data_present | PRBS during trim | cause "input not idle" in trim |
| trim_rail_high, trim_rail_low | offset of +0.36 V on the middle and −0.36 V on the upper slicer | cause "trim at rail" on that slicer, trim code 255 or 0 |
| dac1_forced_0, dac1_forced_255 | from the wait on, the model's dac1 lines held at the code, and the same code written to DAC1 | the write is refused, exactly one lock, and the sequence ends in fail |
| relock_during_search | CTRL.lock written in the search | STATUS.refused, LOCKS unchanged across the attempt, training passes |
| relock_unaffected | | the codes equal those of train_typical |
| swapped_lines | out[1] and out[2] exchanged in every word, TO_ALIGN at 1250 word clocks | cause "no lock" in align, no trial locked, and at least one trial had an error-free MSB stream |
| swapped_lines_every_slicer | out[4s+1] and out[4s+2] exchanged in every slicer, TO_ALIGN at 1250 word clocks | cause "no lock" in align, and no trial locked |
| constant_then_prbs | a constant +3 for 40 µs after trim, then PRBS | training passes, and the search starts at least 60 µs after the lock |
| timeout_STATE | that state's time-out register at 2 word clocks (baseline wait 64 words for search and check) | cause "time-out" in that state |
| readback | all training runs | no trained code reads back changed, and the lines equal the codes |
| checker | the checker test (`make checker`), without the model | `checker_mismatches = 0` |

With codes held at a rail the middle slicer's output is constant, which a checker that
locked again during the search would read as error-free. The dac1 cases show that the
sequence still fails, because the checker locks once and its predictor free-runs.

In both swapped-lines cases the bench records every lock trial from the checker's own
registers as the checker ends it. out[1] and out[2] belong to the lower slicer, so the MSB
stream stays intact and a trial with no MSB error shows that only the bubbles refused the
lock. The TRIAL fields that the program reads at the end are printed as
swapped_lines_bubbles, and the bubbles of the trial that locked each corner as
CORNER_lock_bubbles.

The bench prints `PASS name` or `FAIL name` for each, then `failures`,
`small_swing_reported`, `readback_errors` and, from the reset test, `unknown_outputs`, with
each corner's codes, training_us and threshold errors. A case that did not run counts as a
failure, and the bench then exits non-zero.

## Running it

| Command | What it does |
|---|---|
| `make venv` | the project's virtual environment, with cocotb from `logic/bench/requirements.txt` |
| `make -C logic bench` | builds the register files, the program and the simulator and runs every case, under `BENCH_DIR` (default `$SIGNOFF_DIR`, else `build/logic_bench`), `JOBS` cases at a time (default 2) |
| `make -C logic train PARAMS=FILE TRAIN_DIR=DIR CTLE=N` | one training on a corner file, writing `DIR/train.json` and `DIR/trace.txt` |
| `build/venv/bin/python scripts/plot_training.py DIR/trace.txt OUT.png` | the DAC codes and the state against model time |

train.json holds passed, cause, cause_state, codes, lines (u0..u14, b0..b3 of each slicer as
the decoder holds them after training), ctle_code, trim_codes, training_us (model time from
the start write to done or fail), shift, slicer_offset_v and sampling_time_s of the run, with
the parameter file and the seed.

## Results

These figures come from the model, not from transistors. They are from one run of
`make -C logic bench JOBS=2` at commit 6c738cf, on the synthetic typical corner
(`tests/cases/corner_typical.json`, a made-up channel and CTLE fitted by
`tests/cases/synthetic_corner.py`, no ngspice), because no corner file from the block runs
exists yet. The cycle model adds 1 mV rms of noise and draws each slicer's offset from
seed 1. Every case passed, the checker test printed `checker_mismatches = 0` and the reset
test printed `unknown_outputs = 0`.

| Figure | Value |
|---|---|
| trained codes, lower, middle, upper | 36, 129, 217 |
| error-free spans | 7 to 65, 101 to 157, 188 to 246 |
| training_us (start to done, model time) | 121.2 |
| threshold error against the PRBS7 sub-eyes | 0.0, 0.2, 0.4 % |
| threshold error against the statistical eye at 1e-12 | 7.3, 3.7, 12.0 % |
| bubbles in the trial that locked | 0 |
| lock trials in swapped_lines, bubbles in those trials | 78, 32 to 33 |
| time in align, with 40 µs of a constant +3 after the trim | 55.2 µs |
| search start after the lock | 7501 word clocks (60.008 µs) |
| failures, small_swing_reported, readback_errors, unknown_outputs | 0, 1, 0, 0 |

At that commit the statistical eye had no baseline, while the cycle model, like the slice,
removes the PRBS7 mean (3/127 of a level) through the couplings. The statistical eye now
takes off the same baseline, and with the same codes and offsets it reads 11.1, 7.3 and
8.2 %. Most of the difference comes from the PRBS7 pattern, as the failure note "Trained
thresholds read 12 % off the statistical eye" shows. The logic counts PRBS7 errors, so it
centres on the PRBS7 eye.

![Training trace on the synthetic corner](logic_training_synthetic.png)

The trace was drawn by `scripts/plot_training.py` from the trace of
`make -C logic train PARAMS=../tests/cases/corner_typical.json` at commit ddddb31. The same
command at 6c738cf writes an identical trace.

The run took 2.7 CPU minutes (147 s user and 16 s system, 85 s of wall time), and one
training with `make train` took 18 CPU s. The cases took the following wall times, two at
a time on a shared machine.

| Case | s | Case | s |
|---|---|---|---|
| decoder | 10.8 | relock_during_search | 15.6 |
| train_synthetic_typical | 20.1 | swapped_lines | 5.3 |
| small_swing | 12.0 | swapped_lines_every_slicer | 5.6 |
| trim_data_present | 4.7 | constant_then_prbs | 18.2 |
| trim_rail_high, trim_rail_low | 4.9, 5.3 | timeout_trim, timeout_align | 3.8, 3.9 |
| dac1_forced_0, dac1_forced_255 | 15.1, 14.5 | timeout_wait, timeout_search | 3.6, 4.6 |
| | | timeout_check | 8.4 |

## Planted fault

With `tests/faults/search_lower_edge.patch` applied to a copy at 6c738cf, the search leaves
each code at the lower edge of its span. The same bench then printed `failures = 4`. The
sequence ends in "errors in final check" in train_synthetic_typical, relock_during_search
and constant_then_prbs, and centring_synthetic_typical finds the thresholds 48 % of their
PRBS7 sub-eyes from the centres.
