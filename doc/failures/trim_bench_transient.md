# Trim bench: transient and operating point

The trim bench runs one transient a pass (the corner's temperature, 0 °C, 100 °C) and
stops it at the start of every slot, where the control section writes the DAC lines, the
trim short and the transmitter for the slot. A slot holds the clock while the DAC's
reference filter settles and ends with a burst of clock cycles, of which the last two
decisions count. Each pass starts from its own operating point at code 128. The trim
bisects the code on single decisions with the short asserted. The reading then opens the
short and finds the flip twice, coming down after ones and coming up after zeros, and
prints the middle of the two edges as the offset and their distance as the band.

## First version

The first bench gave every slot 32 ns and a burst of eight cycles, with the clock held
with ckp high (master holding) between bursts, and read the offset by bisecting the
transmitter's level twice, from each preset decision.

- A run stopped with "Timestep too small" near 1e-22 s in the burst after a held
  stretch in which the decision flipped (typical, 127.76 ns, fourth trim step), with the
  trapezoidal rule. `method=gear` and `trtol=1` cured that at typical without mismatch.
- With a running divider clocking the demultiplexer load, the operating point failed at
  code 144 at typical and the transient stopped at the first clock edge at slow. The
  load now keeps its clock held at the divider followers' levels.
- Mismatch samples 1 and 2 at typical stopped with the time step too small within 3 ns
  of the first code change of 64 LSB, and at slow no operating point was found. A run
  without mismatch cost 820 CPU s at typical.

## Operating point

- With every node given a `.nodeset` from the bench's own start at typical
  (`make trim-nodesets`), direct iteration converges in about 20 steps at typical, at
  0 °C and on mismatch samples. The same start fails (direct iteration, gmin and source
  stepping, transient operating point) at a code 16 LSB away, so every pass starts at
  code 128 and moves to its codes in the transient.
- On the typical process at 100 °C those nodesets lead every method astray, and so do
  nodesets from the slow corner's 100 °C operating point. The earlier deck took the
  thermal nodesets at 0 K with dynamic gmin stepping there (about 15 CPU s), which found
  no operating point on mismatch samples 3 and 18 (dynamic and true gmin stepping, source
  stepping and the transient operating point all failed).
- The deck now keeps the typical nodesets for every pass and, above 50 °C, flags every
  npn13G2 off (`bench/parts/trim_off.sp`, written by `make trim-nodesets`) before the
  pass's operating point, as the note on the slow operating point describes for settled
  nodesets. The flag moves only the start. The table gives the operating point alone, in
  decks cut from the bench after the pass's `reset` (schematic, one ngspice process each).

| Start at 100 °C, flags off, typical nodesets | Result |
|---|---|
| typical process, mismatch samples 1 to 20 | direct iteration converges on all 20, 0.6 to 3.6 CPU s (sample 3 the slowest) |
| slow corner (its own 100 °C, no mismatch) | direct iteration converges, 1.1 CPU s |
| slow_cold process and supplies at 100 °C | direct iteration converges, 1.1 CPU s |
| fast process and supplies at 100 °C | direct iteration and gmin stepping fail, source stepping converges, 11.6 CPU s |

- The operating point of sample 1 at 100 °C is the same with either start (the input at
  the slicer matched to the last printed digit).

## Memory of the held decision

With the clock held with ckp high (master holding) through the 23 to 32 ns of a code
change, mismatch sample 2 read zeros at code 136 through a burst of six cycles, where the
reading later put that code's flip 12.7 mV below the input. We hold the clock with ckp
low instead, so that the master tracks the input through the hold. That took the
disagreement on the same sample down to 0.7 mV but did not remove it (see below).

With ckp low and default `trtol`, the transient stopped at the first rising edge after
a held stretch ("trouble with xclk.xq4", time step 1.25e-21 s, typical, 61.8 ns).
With `trtol=1` and a 200 ps largest step it runs through.

## One-sided reading

The earlier reading bisected the transmitter's level for the flip once, over nine slots,
with the input settled for 1 ns before each burst. With one preset decision, a held gap
of 0.4 ns before the counted decisions and ckp high, the two flips at typical without
mismatch lay 9.5 mV apart, against the flip-flop's hysteresis of 0.39 mV in a running
clock (first version). Its figure was the mean of the highest input read as zeros and
the lowest read as ones (deck of commit 29d1081).

Near the threshold its decisions followed their history across slots, so its figures
were edges of a band and not offsets.

- On mismatch samples 4 and 6 at typical the trim read ones at code 120 after three
  slots of ones, and zeros at the same code and input two slots later, after three slots
  of zeros.
- At typical without mismatch, a run of short slots at code 128 with the short open read
  zeros 0.86 mV above the idle input after a slot of zeros, and again after 32 ns held at
  that input with the master tracking, where the reading had found ones 0.08 mV above it
  after ones.
- On the 20 fixed-seed samples at typical (`signoff sim` with `--samples 20`, schematic)
  each figure sat where the reading's decision first changed, on one of its bisection
  levels (5, 10, 20 and 40 mV at the transmitter give 1.57, 3.15, 6.3 and 12.6 mV at the
  slicer input).

| Figure | Groups (samples) |
|---|---|
| residual_mv | 0.03 to 0.09 (1, 3, 4, 5, 6, 9, 11, 13, 15, 17, 20), 1.55 to 1.64 (7, 16, 18), 3.10 to 3.18 (2, 8, 10, 12, 14, 19) |
| hot_residual_mv | 0.04 to 0.05 (15, 19, 20), 0.66 (4), 1.56 to 1.57 (8, 9, 13), 2.56 (1), 3.10 to 3.20 (6, 7, 12, 16), 6.15 to 6.40 (2, 17), 10.7 to 12.9 (5, 10, 11, 14), none (3, 18) |

## Reading both edges

After the idle slot that opens the short, the reading bisects the transmitter's level
twice. Coming down, every level follows a preset slot at the top of the span, which must
decide ones, and counts as ones only while both of its decisions are ones. Coming up, the
preset sits at the bottom of the span and must decide zeros, and a level counts as zeros
only while both decisions are zeros. A preset gets a 0.3 ns hold and one clock cycle, a
level a 1 ns hold and three. Each edge is the mean of the inputs at the slicer on either
side of its last bracket.

- The residual is the middle of the two edges less the idle input, and the band
  (`band_mv`, `hot_band_mv`) is the edge coming up less the edge coming down.
- On the behavioural stand-ins, with 0.5 mV of hysteresis put into the flip-flop, the
  test reads the offset to within 0.06 mV and a band of 0.88 mV against 1.0 mV.

### Why the middle

In the logic each trim step counts symbols over microseconds with about 1 mV rms of noise
at the slicer input and keeps the code where ones and zeros are equally likely. Say the
flip lies h below its middle m after a one and h above it after a zero. At the input m the
chance a of repeating a one equals the chance of repeating a zero, so a stationary ones
density p obeys p = p a + (1 - p)(1 - a), whose only solution is p = 1/2 whatever the
noise, as long as it is symmetric. The sequencer therefore settles where the input sits
at the middle of the two edges, and the middle is the offset that its statistics see.
The band only widens the transition from zeros to ones.

A noiseless bench that approaches from one side stops at one edge instead. With presets
of equal length and equal overdrive on both sides, a memory of either kind (the held
decision or heat left by the preset) shifts the two edges by equal amounts in opposite
directions to first order, so it drops out of the middle.

### Attempts without mismatch

Schematic, `signoff sim` of the trim bench at typical without mismatch, each in one
ngspice process on a machine shared with other runs. The last column is the wall time
that ngspice reports.

| Deck | residual_mv | band_mv | hot_residual_mv | hot_band_mv | s |
|---|---|---|---|---|---|
| 160 mV span, presets at its ends, 8 halvings (commit 1040a65) | 1.29 | 5.14 | 1.31 | 3.55 | 357 wall |
| the same, presets 20 mV beyond the bracket (commit 134f2d0) | 1.39 | 4.60 | 1.41 | 3.00 | 319 wall |
| 80 mV span, presets at its ends, 7 halvings (commit 9ec833b) | 1.29 | 4.78 | 1.31 | 3.18 | 307 wall |

Every code was 128. The last deck at slow, run beside it, read 0.99 mV with a band of
1.31 mV and 1.01 mV hot with the same band (code 128 at 100 °C and at 0 °C, 245 s wall),
with its 100 °C passes started from the flags as at typical.

Presets of about 6 mV beyond the bracket at the slicer input in place of 25 mV moved the
lower edge by 0.2 mV and left the upper edge within 0.1 mV, so the band is set by the
decision and hardly by the preset's overdrive.

### Time step at 100 °C

The third deck (presets 40 mV beyond the bracket, capped at the span's ends, commit
a8b8d61) ran on the 20 samples until we stopped it after sample 5. Samples 1 and 5
stopped at 100 °C with the time step too small, sample 1 in its first preset (32.34 ns,
"trouble with xclk.xq4") and sample 5 at the start of a level after a preset (47.78 ns,
"trouble with node xtrim.x"). Both followed a preset at 80 mV. On sample 1's hot pass
alone, a largest step of 100 ps, `maxord=2`, a transmitter edge of 25 ps and the earlier
thermal start all stopped at the same point, and presets held to 40 mV ran through. The
deck now bisects an 80 mV span in seven halvings, with presets at its ends, which keeps
the bracket of 0.2 mV at the slicer input. The five samples of that run read as follows.

| Sample | code / cold code | residual_mv | band_mv | hot_residual_mv | hot_band_mv |
|---|---|---|---|---|---|
| 1 | 124 / 126 | 1.93 | 4.44 | stopped | |
| 2 | 135 / 135 | 3.96 | 4.91 | 4.54 | 3.72 |
| 3 | 135 / 135 | 2.20 | 4.22 | 1.70 | 3.19 |
| 4 | 120 / 120 | 0.09 | 4.85 | 1.72 | 2.81 |
| 5 | 142 / 140 | 1.79 | 5.00 | stopped | |

That reading (commit 9ec833b) still stopped on sample 12 at 100 °C, at the start of a
level (49.02 ns, "trouble with node xtrim.xb"). On that sample's hot pass alone, writing
only the sources that change, `rshunt=1e10` and `gmin=1e-10` each stopped at the same
point. We have no cure for it yet.

### The 20 samples

`signoff sim` of the trim bench at typical with `--samples 20` (fixed seeds 1 to 20,
schematic, commit 9ec833b), two samples at a time on a shared machine. Offsets are
signed (the middle less the idle input, at the slicer input) and the residual figures
are their magnitudes. CPU seconds are those of the ngspice process, read every 5 s.

| Sample | code / cold code | offset at 27 °C, mV | band_mv | offset at 100 °C, mV | hot_band_mv | CPU s |
|---|---|---|---|---|---|---|
| 1 | 124 / 126 | -2.03 | 4.63 | 3.63 | 2.20 | 290 |
| 2 | 135 / 135 | -4.24 | 5.08 | -4.82 | 3.13 | 290 |
| 3 | 135 / 135 | -2.30 | 4.41 | -1.89 | 2.79 | 239 |
| 4 | 120 / 120 | 0.09 | 4.85 | 1.82 | 2.61 | 237 |
| 5 | 142 / 140 | 1.79 | 5.00 | -9.32 | 3.98 | 319 |
| 6 | 120 / 120 | -1.84 | 4.65 | 3.84 | 3.03 | 297 |
| 7 | 129 / 129 | -3.19 | 4.60 | -3.09 | 2.79 | 279 |
| 8 | 112 / 113 | -4.52 | 5.20 | 3.10 | 3.19 | 275 |
| 9 | 127 / 127 | -2.71 | 5.19 | -3.02 | 3.79 | 265 |
| 10 | 143 / 143 | -5.58 | 5.36 | below -12.6 | | 253 |
| 11 | 118 / 120 | 1.00 | 5.41 | above 12.7 | | 289 |
| 12 | 120 / 120 | -3.95 | 4.88 | stopped | | 267 |
| 13 | 124 / 124 | 1.02 | 4.20 | 2.92 | 2.79 | 306 |
| 14 | 131 / 131 | -3.52 | 3.60 | -10.75 | 0.37 | 287 |
| 15 | 124 / 124 | 0.18 | 4.98 | -1.59 | 2.98 | 299 |
| 16 | 120 / 121 | -3.68 | 4.36 | 4.06 | 2.37 | 296 |
| 17 | 124 / 124 | 2.32 | 4.41 | 6.25 | 2.61 | 235 |
| 18 | 135 / 135 | -3.79 | 4.57 | -7.28 | 3.18 | 239 |
| 19 | 120 / 121 | -4.62 | 4.18 | 0.01 | 2.19 | 312 |
| 20 | 124 / 124 | 0.70 | 3.58 | 0.21 | 1.78 | 313 |

On samples 10 and 11 every level of the hot reading decided alike, down to -12.6 mV and
up to 12.7 mV, and the preset on the far side decided against its level, so those runs
print no hot figure. Sample 12's run is void, so signoff reads neither of its figures.

## Limits missed

- trim_residual (5 mV): sample 10 reads 5.58 mV, and sample 12 gives no figure. The
  offsets at 27 °C lie between -5.58 and 2.32 mV, 13 of them below -1.8 mV. A trim that
  kept the highest code whose middle lies below the idle input, as the sequencer's 50%
  rule does, would leave between -2.4 and 0 mV (one code at 2.40 mV, an estimate). The
  bench's trim decides every step on one pair of decisions, and a band of two codes
  covers the idle input in its last steps, so it ends up to about two codes from that code.
  The miss is the bench's trim, not yet the slicer.
- trim_hot_residual (5 mV): samples 5, 14, 17 and 18 read 9.32, 10.75, 6.25 and 7.28 mV,
  samples 10 and 11 lie beyond 12.6 mV and sample 12 stopped. The untrimmed offsets span
  codes 112 to 143 (about ±37 mV at the slicer input), four times the 9 mV that the
  design review's finding on the drift of a trimmed offset assumed. On sample 14 the
  offset moved by 7.2 mV between 27 °C and 100 °C at one code, more than the limit by
  itself, so at least part of this miss is the drift of the slicer's offset and not the
  bench. We did not separate the cold trim's own error, because the cold pass has no
  reading.

## Cost

A trim slot at typical takes about 1100 Newton iterations (about 400 time points, most of
them in the 13 to 32 ns of settling, held to 200 ps and `trtol=1`) and a reading slot a
few hundred. In one trim slot at typical, a largest step of 1 ns in place of 200 ps cut
the time points by a quarter and the iterations by an eighth. The hot pass's start now
takes about 1 CPU s against 15 CPU s by dynamic gmin stepping, and on the slow process
the start at 100 °C no longer spends about 50 CPU s in failed gmin stepping. The reading
has 29 slots a pass in place of 10.

| Run | CPU s a sample |
|---|---|
| one-sided reading, commit 29d1081, typical without mismatch | 286 |
| one-sided reading, mismatch samples 1 and 2 | about 285 and 255 |
| both edges, commit 9ec833b, 20 mismatch samples | 235 to 319, median about 290 |

The reading's extra slots cost about what the faster hot start and the shorter span
saved, so a sample still costs about three times the 90 CPU s aimed at.

## Still open

- The trim's steps decide on single decisions inside the band (above). Deciding each
  step on the middle would need both edges at each code, about 30 slots a step, or a
  reading at the last code followed by a step of whole codes towards the middle and a
  second reading. Neither is built.
- The band is 3.6 to 5.4 mV at 27 °C and 0.4 to 4.0 mV at 100 °C on the samples, and
  hardly follows the preset's overdrive. Its cause is not known. In a running clock the
  first version read 0.39 mV of hysteresis, so we take the band for a property of the
  held clock rather than of the slicer in a lane, which we have not shown.
- At 100 °C a step of the transmitter can stop the transient with the time step too
  small (sample 12, and samples 1 and 5 with the wider span).
- The span of ±12.6 mV at the slicer input is too narrow for the hot offsets of samples
  10 and 11, and the wider span ran into the time step failure.
