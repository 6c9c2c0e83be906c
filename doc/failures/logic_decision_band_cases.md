# Three logic bench cases did not follow the decision band

## Symptom

Once the corner files carried the flip-flop's decision band (band_v), the logic bench gave
`failures = 3` on the committed corner files. The run below is `run_bench.py --jobs 1` on
commit a397db8 (cycle model, seed 1).

| Case | What it gave |
|---|---|
| centring_fast_400 | the upper threshold 13.2 % of its PRBS7 sub-eye from the centre, against 10 % |
| small_swing_fast | "no lock" in align, where the case asked for "span too narrow" in search |
| small_swing_typical | "no error-free code" in search, where the case asked for "span too narrow" |

The trainings themselves passed, and every figure above comes from the model.

## Cause

The cases still judged the logic by the sub-eye that the model had before the band.

- The centring case measured each threshold against the noiseless PRBS7 sub-eye of the
  pulse alone. A flip-flop keeps its previous decision over its band, so it decides as if
  each sample moved half the band towards the previous decision. On the fast file at CTLE
  code 3 the worst samples of each edge follow a like decision, which widens the upper
  sub-eye to 49.0 mV against 43.7 mV without the band and moves its centre. The search
  found 18 clean codes (43.5 mV), that sub-eye less the noise, and set the threshold 3.5 %
  of it from the centre.
- At 100 mVppd on the fast file the middle slicer's decision sub-eye (below) is 2.6 mV at
  CTLE code 3, under the 4.6 mV that the noise takes off over a count, because its pulse
  gives a sub-eye of about 10 mV against a 13.3 mV band. The MSB stream then errs in every
  lock trial (784 trials, none clean), so alignment ends in "no lock". On the typical file
  the lower decision sub-eye at code 3 is 7.0 mV, about one code once the noise is taken
  off, so whether a code reads clean is down to the noise. The first search at code 3 found
  one clean code and the second search at the same code none, which ends in "no error-free
  code". Both are failures with the cause that the counts give, which is what the case
  asks for.
- The boundary launch took the whole band off the sub-eye at 800 mVppd scaled to the
  launch. Where the band widens the span this overstated the boundary (305 against 239
  mVppd on the fast file), so the boundary case trained with 15 codes of span, well away
  from the 8 that it is meant to approach.

## Fix

- `CycleModel.decision_sub_eyes` gives each slicer's noiseless PRBS7 sub-eye as the
  flip-flop decides, from the cycle model's own aperture-averaged cursors at the set
  instant, with each sample moved half the band towards the previous decision. A test of
  known answer (a flat pulse with a postcursor of either sign) checks that it costs or
  gains the whole band.
- The centring case and the boundary use it. The boundary launch is now found by
  bisection, because the half band does not scale with the launch.
- The small swing passes on "span too narrow" or "no error-free code" in search, or on
  "no lock" in align when no lock trial had an error-free MSB stream. A time-out, a trim
  cause or a pass still fails it, as does a launch that is not under 0.8 of the boundary.

After the fix the same cases passed, with the boundary cases training at 1.2 times the new
boundaries (170 to 287 mVppd) on smallest spans of 9 or 10 codes (Logic bench, "Results").
