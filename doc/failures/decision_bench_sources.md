# Bench sources that broke slicer_ff runs

## Symptom

- With the bench clock as `pulse(-a a ...)` behind 50 Ω and the 100 nF board capacitor,
  the pad clock sat 0.4 V off its centre tap for the whole run: one side swung 1.90 to
  2.29 V and the other 1.50 to 1.89 V, and the slicer's internal clock barely switched.
- Every 254-bit run stopped at exactly 10.119 ns with "Timestep too small", each time
  blaming a different npn13G2 instance, at every corner but one. The 130-bit runs, which
  end before 10 ns, were clean.

## Cause

- The operating point is taken with each source at its t = 0 value, so the coupling
  capacitor charges to the first level of the pulse, not to the mean of the clock. With a
  10 µs time constant that offset never decays in a run.
- The data PWL was written with `%.4e` times, which from 10 ns on rounds every corner to
  1 ps. We did not trace which pair of breakpoints the time step control could not
  resolve, but the same runs with 7-digit times completed at every corner.

## Fix

- Start a capacitor-coupled clock at its mid level (PWL from 0 V, as `parts::clock` in the
  lane bench already does).
- Write PWL times with at least 7 significant digits.
