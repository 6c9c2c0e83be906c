# The model bench costs ten to thirteen CPU minutes a corner

## Symptom

CI runs the model bench eight times, at the four corners and again under the
ctle_degeneration_halved fault. At commit a397db8 a run cost 596 CPU s at typical and
790 CPU s at fast (`signoff sim signoff/islenta.toml model --corner CORNER -j 1`), about
90 of the 240 CPU minutes of a CI run.

## Cause

The ngspice runs took about 80% of each run:

- The five transfer runs started each operating point from the plain start: 713 Newton
  iterations of dynamic gmin stepping at typical, true gmin stepping for two codes at fast.
- The noise run solved two operating points, one for its `ac` and one for its `noise`.
- The slicer run sat at its 2 ps step limit (2319 points), the band run at the same limit
  over its 10.4 ns ramp.
- The statistical eye convolved the noise directly (161 taps on 8000 bins), `model
  choose` built the chosen code's eye twice, and the committed-file trainings built an eye
  at the measured noise that no figure reads.

## Fix

Partial:

- One operating point of the front end (`blocks::operating_point`) starts every transfer
  and noise run by the direct Newton pass; the earlier starts follow if it fails.
- The transfer at code 3 gives the summer's gain at 100 MHz, so the noise run has one
  operating point. The transfer grid stops at 64 GHz, four times the symbol rate.
- The slicer run takes steps of at most 3 ps, the model's dac run `trtol=20`.
- The eye convolves the noise through the FFT, each code's eye is built once, and the
  committed-file trainings take `--set-noise-only`.
- The bench prints each run's CPU seconds and their sum (`model_cpu_s`).

At fast, on the same load, a run went from 13.2 to 10.0 CPU minutes (commit 9ddc7be). At
typical the machine was busier after than before, so its totals say little; the counts
do: every transfer and noise run converged by the direct Newton pass, the slicer run took
1644 time points, and a run built 12 eyes in place of 16. Every figure stayed within the
tolerances we hold the bench to (phases 0.25 ps, threshold errors 0.05 points, phase
windows 0.002 UI, the same codes): at typical and fast threshold_error_pct moved by 0.01,
phase_window_ui by 0.0001 and corner_file_phase_ps by at most 0.02 ps. The CTLE fault
still misses corner_file_thresholds at typical (11.45%).

## Tried and left out

- A band ramp of 0.5 mV a cycle read 10.85 mV against 9.55 mV at typical, so the band
  depends on the ramp's rate and the rate stays.
- A 100 MHz transfer grid leaves 0.15% of code 0's peak in the second half of the window.
- Edges of 2^-25 s in the dac run stopped on "timestep too small".

Still open, toward 5 CPU minutes a corner: the two logic trainings (about 75 s), the
slicer run's 56-symbol walk and the band ramp.
