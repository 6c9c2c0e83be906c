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

TWENTY_SAMPLES

## Cost

On samples 1 and 2 above, the cold pass (one reading of 22 decisions) took 5,974
iterations and 1,592 time points, so a running cycle costs about 270 iterations and 70
time points, most of them after the four vertices a period of the clock's trapezoid. The
held code changes and the operating points add little. A sample runs about 120 to 150
cycles: the coarse reading at code 128 (20), the fine one (about 38), the trimmed code
(about 20, twice when it reads again), the cold reading (about 22) and the hot one (about
24). That is 33,000 to 39,000 iterations, 250 to 310 CPU s on this machine under load,
over the 200 CPU s aimed at.

## Still open

- The cost, above. Fewer readings are not possible (four are needed), so the lever is
  the time points of a running cycle.
- The band is 6.6 to 7.7 mV at 0 and 27 °C and 4.3 to 5.1 mV at 100 °C on the two samples.
