# The model bench costs ten to thirteen CPU minutes a corner

## Symptom

CI runs the model bench eight times, at the four corners and again at the four under the
ctle_degeneration_halved fault. At commit a397db8 one run cost 596 CPU s at typical and
790 CPU s at fast (`signoff sim signoff/islenta.toml model --corner CORNER -j 1`, user
and system time, on this machine shared with other runs), so the eight came to about 90
of the 240 CPU minutes of a CI run.

## Cause

We timed each block run and model step of the two runs, and ran the typical decks again
by hand with `rusage all`. The ngspice runs took 78% of the typical run and 82% of the
fast one:

| Step | typical (CPU s) | fast (CPU s) | Where the time goes |
|---|---|---|---|
| five transfer runs | 121 | 201 | each operating point from the plain start: 713 Newton iterations of dynamic gmin stepping at typical, about 13 of the 22 s of a run; at fast codes 0 and 2 fell back to true gmin stepping (59 and 55 s) |
| noise | 35 | 90 | two operating points, one for its `ac` and one for its `noise` analysis |
| ctle_dc | 23 | 36 | operating point and 141 sweep points |
| dac | 39 | 51 | 908 time points, 3.8 iterations a point |
| slicer | 147 | 156 | 2319 time points, nearly all at the 2 ps limit, and 16 s of operating point |
| band | 103 | 117 | 5220 time points at the 2 ps limit over the 10.4 ns ramp |
| model and logic | 128 | 139 | two trainings of the logic (35 to 41 s each), 16 statistical eyes of about 5 s |

In the statistical eye most of the time went into the noise convolution (161 taps on
8000 bins, done directly), and `model choose` built the chosen code's eye a second time.
The trainings on the committed file also built the eye at the measured noise, which no
figure reads.

## Fix

The fix is partial:

- One operating point of the front end (`blocks::operating_point`, the DC circuit of the
  transfer and noise runs) starts every transfer and noise run with its node voltages
  and the direct Newton pass. By hand at typical, the code 0 transfer started from the
  node voltages of another code converged in 28 iterations. Every earlier start follows,
  should that one fail.
- The transfer at code 3 gives the summer's gain at 100 MHz, so the noise run keeps only
  its `noise` analysis and one operating point.
- The transfer grid stops at 64 GHz, four times the symbol rate, which the model needs.
- The slicer run takes time steps of at most 3 ps.
- The model's dac run takes `trtol=20`, as the dac bench does.
- The statistical eye convolves the noise through the FFT, `model choose` keeps each
  code's best instant from the eye of its window, and the committed-file trainings skip
  the measured-noise eye (`--set-noise-only`).
- The bench prints each run's CPU seconds and their sum (`model_cpu_s`).

CPU s of each step. Before (commit a397db8) they are read from each run's file times,
because ngspice holds one core; after (commit 9ddc7be) they come from the bench's own cost
lines. Typical after is two runs, made while the machine carried more load than before:

| Step | typical before | typical after | fast before | fast after |
|---|---|---|---|---|
| operating point | | 18.6, 33.0 | | 49.2 |
| five transfer runs | 121 | 91.6, 130.3 | 201 | 87.9 |
| noise | 35 | 19.0, 17.8 | 90 | 19.3 |
| ctle_dc | 23 | 31.9, 35.2 | 36 | 43.2 |
| dac | 39 | 40.8, 44.3 | 51 | 39.7 |
| slicer | 147 | 137.1, 140.1 | 156 | 118.2 |
| band (deck unchanged) | 103 | 135.2, 134.0 | 117 | 111.8 |
| model and logic | 128 | 219, 157 | 139 | 129 |
| whole run (user and system) | 596 | 697, 698 | 790 | 601 |

The unchanged band deck took 31% longer in the typical runs after than before, and the
unchanged logic training 25 to 90% longer, so those two totals say little. At fast,
where the load was the same, the run went from 13.2 to 10.0 CPU minutes. The counts do
not depend on the load: every transfer and noise run at both corners converged by the
direct Newton pass (713 iterations of gmin stepping before at typical, true gmin
stepping in three runs at fast), the noise run solves one operating point in place of
two, the slicer run takes 1644 time points in place of 2319, and a run builds 12
statistical eyes in place of 16.

## Figures

Every figure of the model bench, before and after, from the same runs:

| Figure | typical before | typical after | fast before | fast after |
|---|---|---|---|---|
| threshold_error_pct | 1.15 | 1.14 | 2.72 | 2.73 |
| phase_window_ui | 0.4538 | 0.4537 | 0.5133 | 0.5132 |
| training_us | 222.3 | 222.3 | 190.7 | 190.7 |
| CTLE code, trained codes | 2; 61, 127, 192 | 2; 61, 127, 192 | 2; 74, 127, 178 | 2; 74, 127, 178 |
| prbs_sub_eye_mv | 111.80 | 111.80 | 97.67 | 97.66 |
| clock_source_phase_ps | 48.26 | 48.25 | 41.14 | 41.12 |
| corner_file_threshold_error_pct | 1.15 | 1.14 | 2.72 | 2.73 |
| corner_file_phase_ps | 0 | 0.01 | 0 | 0.02 |

In the fits the pulses moved by at most 4.8e-5 (typical) and 7.3e-5 (fast) of their peak
(the 64 GHz stop), the aperture by −0.096 and −0.085 ps, its bracket by +0.074 and
+0.081 ps, and the two clock delays by up to +0.07 ps (the 3 ps steps). The DAC weights, the noise (0.6470 and 0.6029 mV rms) and
the band (9.548 and 13.27 mV) did not change in their seventh digit. We hold the bench to these tolerances:
phases within 0.25 ps, threshold errors within 0.05 points of a percent, phase windows
within 0.002 UI, and the same codes.

With the ctle_degeneration_halved patch applied to a copy of commit 38df0e3 and its
netlists rebuilt, the bench at typical still misses corner_file_thresholds (11.45%), with
corner_file_ctle (1 code) and corner_file_phase (4.88 ps).

## Tried and left out

- A slow ramp of 0.5 mV a cycle in the band run (half the time points) read a band of
  10.85 mV at typical against 9.55 mV, and moved threshold_centring from 1.15 to 3.35%
  and the lower code from 61 to 62. Taking every other reading of the 0.25 mV run gave
  9.50 mV, so the band depends on the ramp's rate, not on its resolution, and the rate
  stays.
- A transfer grid of 100 MHz: the pulse of code 0 keeps 0.15% of its peak in the second
  half of the 10 ns window, above the model's 0.1%.
- Edges of 2^-25 s in the dac run stopped at typical on "timestep too small".
- The node voltages of the operating point with every npn13G2 flagged off at 27 °C: the
  direct Newton pass failed and 713 iterations of gmin stepping followed.

Still open, toward 5 CPU minutes a corner: the two trainings of the logic on the cycle
model (about 75 s, in the logic bench's code), the slicer run's walk of 56 symbols, of
which one slip is used, and the band run's ramp.
