# The lane takes over an hour a corner

## Symptom

The plan budgeted about one CPU second a bit, 10 to 15 CPU minutes a corner. The first
lane runs on transistors took about an hour for the calibration transient alone, and the
typical corner ran past the bench's 60-minute time-out with four other benches running.

## Cause

The slice is a bigger circuit than the plan assumed. ngspice sees 15010 equations, from
about 720 npn13G2 (each with its self-heating node) and 1350 sg13_lv devices, 915 of them
in the three DAC decoders. A 0.6 ns run with `rusage` at typical gave:

| Part | Iterations | Load time |
|---|---|---|
| operating point (dynamic gmin stepping) | 1364 | 0.67 s each |
| transient, 760 time points | 4140 | 0.038 s each |

The operating point does not converge directly: its first iteration reports a NaN from the
self-heating network, and dynamic gmin stepping then takes several CPU minutes. Every deck
of the bench pays it again. KLU (`.options klu`) and an operating point by transient
(`optran 0 0 0 100n 50u 0`) both failed to find the operating point at all.

## Fix

Partial. The calibration is shorter (40 vernier and 120 PRBS symbols), the lane compares
276 symbols out of 316, and the largest time step is 2 ps instead of 1 ps. The bench's
time-out is 200 minutes. In the first whole sign-off run each corner of the lane took about
95 minutes, with the four corners and the other benches sharing 8 cores. Reusing one operating point for both transients, and moving the
thermometer decoding of the DACs into the logic, are the next steps.
