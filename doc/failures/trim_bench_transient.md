# Trim bench: transient and operating point

The trim bench trims the middle slicer as the sequencer does and reads it in a running
16 GHz clock. Each pass (the corner's temperature, then 0 °C and 100 °C on the same
sample) starts from its own operating point at code 128 with the short asserted, which
holds both inputs at one DC level but leaves about 87% of a signal, so the trim needs an
idle partner and the bench's transmitter can still move the input. A reading ramps the
transmitter up through the flip and down again, one step a decision, and takes each edge
between the decisions on either side of its first change. Their middle is the offset at
that code and their distance the band. The corner's pass reads code 128 (a coarse ramp,
then a fine one), takes the sequencer's code from that middle and the sample's own step,
moves there with the clock held and reads again, once more one code away if the middle
lies on the wrong side. The cold pass reads code 128 for the cold code, and the hot pass
moves to that code and reads it.

## Earlier benches

All at typical on the schematic, through `signoff sim`.

- Held clock, 32 ns slots, trim by bisection on single decisions. The step fell to
  1e-22 s after a held stretch at 127.76 ns (trap); gear with `trtol=1` cured it. Mismatch
  samples 1 and 2 stopped within 3 ns of the first 64-LSB change. 820 CPU s without
  mismatch.
- Clock held with ckp high through a code change: sample 2 kept zeros at code 136 against
  12.7 mV of overdrive; with ckp low 0.7 mV.
- One-sided reading (commit 29d1081): the two flips lay 9.5 mV apart without mismatch, and
  on the 20 samples every figure sat on a bisection level (residual 0.03 to 3.18 mV, hot
  0.04 to 12.9 mV, none on samples 3 and 18). 286 CPU s a sample.
- Both edges after presets (commits 1040a65, 134f2d0, 9ec833b): residual 1.29, 1.39 and
  1.29 mV, band 5.14, 4.60 and 4.78 mV, hot 1.31, 1.41 and 1.31 mV without mismatch; at slow
  0.99 mV with a 1.31 mV band. On the 20 samples (commit 9ec833b) the residual reached
  5.58 mV (sample 10), the hot residual 6.25 to 10.75 mV on samples 5, 14, 17 and 18 and
  beyond the span of 12.6 mV on samples 10 and 11, and sample 12 stopped at 100 °C with the
  time step too small (samples 1 and 5 also stopped with presets at 80 mV). Untrimmed codes
  112 to 143; sample 14 moved 7.2 mV from 27 to 100 °C at one code. 235 to 319 CPU s a
  sample.

## Operating point

The nodesets of `make trim-nodesets` converge by direct iteration in about 20 steps at
typical and 0 °C, but not at a code 16 LSB away, so every pass starts at code 128. Above
50 °C every npn13G2 is flagged off first: on the 20 samples that start took 0.6 to 3.6
CPU s (1.1 at slow and slow_cold, 11.6 by source stepping at fast), where the earlier
start at 0 K with dynamic gmin stepping (about 15 CPU s) failed on samples 3 and 18.

## Running clock

- Clock held low at the operating point (working tree of branch trim): the 100 nF
  couplings kept that level, ckdp − ckdn stayed between 0.12 and 0.35 V while the clock
  ran, and every decision of sample 2 read alike. The clock now rests at zero there.
- Default `trtol`: samples 1 and 2 stopped at the first clock edge after the start (72 and
  158 ps, step 6e-22 s in xclk.xq4). With `trtol=1` and a 500 ps largest step, sample 1
  stopped at the first edge after a held code change (14.4 ns); with 200 ps both ran
  through.
- Step: the DAC's references moved 2.42 mV a code, but on sample 2 the middles at codes 128
  and 137 (−23.86 and +0.05 mV) give 2.66 mV at the slicer input. The bench therefore takes
  the step from the adder's output, probed with 10 mV while the clock is held (2.46 mV on
  that sample), and reads once more one code away when the middle lies on the wrong side.
- A clock from the lane's sine series, gated at its low plateau, read the same coarse
  middles (5.387 and −29.54 mV against 5.388 and −29.57 mV) at about the same CPU, so the
  bench keeps the trapezoid.

## Figures

Commit 18c73e7 (before the slicer's offset sizing), typical, mismatch samples 1 and 2:

| Sample | code, cold code | offset_mv | residual_mv | band_mv | hot_residual_mv | hot_band_mv | iterations, time points | CPU s |
|---|---|---|---|---|---|---|---|---|
| 1 | 124, 124 | 8.07 | 1.12 | 7.12 | 0.18 | 4.32 | 32,926, 9,027 | 252 |
| 2 | 136, 137 | −25.06 | 2.31 | 7.17 | 0.54 | 5.14 | 39,341, 10,946 | 313 |

After the merge of the slicer's offset sizing (adder gain 0.75, ten instances a side in
the master's pairs), deck of commit 99a0c51 (2 mV fine steps), typical, schematic,
`signoff sim` with `--samples 20 -j 2`, two samples at a time on a shared machine. The
offset is measured from the idle input, which carries the front end's offset (read here
from the operating point's printout, as commit 82dd817 prints it), and the slicer's own
offset is their sum.

| Sample | code, cold code | offset_mv | idle input, mV | slicer's own, mV | residual_mv | band_mv | hot_residual_mv | hot_band_mv | iterations, time points | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 128, 128 | −3.88 | 2.99 | −0.89 | 2.49 | 9.28 | 3.86 | 5.55 | 33267, 9190 | 299 |
| 2 | 134, 134 | −16.89 | 14.99 | −1.90 | 0.40 | 16.21 | 0.37 | 9.54 | 37771, 10420 | 345 |
| 3 | 132, 133 | −13.28 | 12.77 | −0.51 | 1.79 | 11.15 | 0.89 | 5.68 | 35315, 9716 | 315 |
| 4 | 123, 123 | 9.89 | −9.30 | 0.59 | 1.22 | 11.16 | 1.85 | 7.72 | 31225, 8551 | 272 |
| 5 | 133, 133 | −13.99 | 13.55 | −0.44 | 0.09 | 13.09 | 0.66 | 7.57 | 31867, 8788 | 278 |
| 6 | 123, 124 | 8.19 | −1.73 | 6.46 | 1.96 | 14.34 | 2.17 | 9.43 | 37939, 10487 | 317 |
| 7 | 137, 137 | −24.20 | 17.74 | −6.46 | 1.26 | 14.47 | 2.99 | 9.17 | 35354, 9818 | 265 |
| 8 | 123, 122 | 11.14 | −16.41 | −5.27 | 1.12 | 14.39 | 4.28 | 9.64 | 33302, 9240 | 269 |
| 9 | 128, 128 | −1.34 | −1.41 | −2.75 | 1.01 | 11.01 | 2.12 | 7.12 | 29779, 8193 | 252 |
| 10 | 134, 135 | −18.58 | 18.06 | −0.52 | 2.15 | 13.05 | 0.98 | 7.50 | 38567, 10698 | 312 |
| 11 | 126, 126 | 2.52 | −0.51 | 2.01 | 1.33 | 11.08 | 1.03 | 7.46 | 29104, 8015 | 234 |
| 12 | 123, 123 | 9.52 | −5.97 | 3.55 | 1.22 | 13.41 | 1.05 | 9.57 | 32629, 9058 | 237 |
| 13 | 130, 130 | −6.42 | 4.96 | −1.46 | 0.44 | 12.59 | 1.16 | 7.83 | 27908, 7698 | 189 |
| 14 | 125, 125 | 4.66 | −4.42 | 0.24 | 1.41 | 11.06 | 2.57 | 7.35 | 27309, 7524 | 208 |
| 15 | 123, 123 | 9.55 | −10.44 | −0.89 | 0.49 | 14.35 | 1.43 | 8.22 | 32777, 9125 | 255 |

On these 15 samples the residual reads 0.09 to 2.49 mV and the hot residual 0.37 to 4.28 mV, so both rows hold on them. The band reads 9.28 to 16.21 mV at 27 °C and 5.55 to 9.64 mV at 100 °C. The offset that the trim corrects spreads over −24.20 to 11.14 mV (sigma 12.0 mV), of which the idle input, the CTLE's output offset with the short asserted, is −16.41 to 18.06 mV (sigma 11.0 mV) and the slicer's own −6.46 to 6.46 mV (sigma 3.2 mV, over the plan's 3 mV).

## Cost

On samples 1 and 2 of commit 18c73e7 the cold pass (one reading of 22 decisions) took
5,974 iterations and 1,592 time points, so a running cycle costs about 270 iterations and
70 time points, most of them after the four vertices a period of the clock's trapezoid
with `trtol=1`. The held code changes and the operating points add little. A sample runs
about 110 to 150 cycles: the coarse reading at code 128 (20), the fine one, the trimmed
code (twice when it reads again), the cold reading and the hot one, each fine span being
the band plus a margin. On the merged circuit that is 189 to 345 CPU s a sample under load, over the 200 CPU s aimed
at, so 20 samples take about 1.5 CPU hours of CI's 4.

## Still open

- The cost, above. Four readings are needed, so the lever is the time points of a running
  cycle (the lane's sine clock read the same middles at about the same CPU here, with
  `trtol=1` kept) or a narrower band.
- The band grew from 6.6 to 7.7 mV at 0 and 27 °C on commit 18c73e7 to 9.28 to 16.21 mV at 27 °C on the
  merged flip-flop, which widens every fine span and, in the model, the decision's memory.
- The front end's offset at the idle input (−16.41 to 18.06 mV, moving by at most 1.3 mV from
  0 to 100 °C) is most of the trim's correction, while the slicer's own offset spreads by
  3.2 mV sigma. The correction therefore stays large whatever the slicer's sizing.
- Samples 16 to 20 were not finished here: the run was stopped with samples 16 and 17 in
  their hot passes (residuals 0.16 and 0.62 mV at 27 °C) and 18 to 20 not started, so
  neither trim row nor the spread row has its 20 samples yet.

## On the merged netlists

In the CI run of commit 290437c (clean clone, schematic) the bench stopped on every one of
its 20 samples before the first reading was complete: samples 1, 2, 6 and 7 at the first
time point ("Timestep too small; initial timepoint", in the bias cell's xq1[7]), samples 3,
4 and 10 at 20 ps in the supply branch, and samples 5, 8 and 9 on the transmitter node in
a reading or while settling at the trimmed code. Those netlists carry the bias cell's new
bandgap slope and its 40-unit DAC diode, the flip-flop's larger master pairs and the
141 Ω adder; the bench was built and run on the former bias cell with the 92 Ω adder. The
start files were regenerated by `make trim-nodesets` for these netlists and pass their
test, so the stop is in the bench's transient, not its start. Not mended in this stop; both
trim rows and the offset row stand in `signoff/pending`.
