# Main cursor drift at the process corners

## Symptom

gain_drift asks the main cursor at the slicer input to hold within ±1% from 0 to 100 °C
at every corner and at every CTLE code that training may choose (1 to 3). The first two
loads that cancel the termination's drift met it at the top code and missed it at the
lower codes or at the outer process corners.

## Cause

- The termination's rise reaches the pad most where the termination is lowest: +16.4% at
  typical, +15.3% at wcs and +17.6% at bcs (rsil alone, 40.2 to 53.9 Ω a side at typical).
  A series rppd and rhigh load cancels least at bcs, because the rhigh share of its
  resistance falls there.
- The bank switches (sg13_hv_nmos, gate at vcc) rise from 51 Ω to 74 Ω between 0 and
  100 °C at typical. They sit in series with the bank capacitance, so the boost and the
  main cursor of every code that switches them in fall when hot. Holding S0 and S1 at
  0 °C in the hot run at typical moved code 1 from +2.04% to +2.25% and code 3 from +0.26%
  to +1.53%, 1.07 of the 1.78 points between the two codes.

## Attempts

Drift of the main cursor, larger of the change at its own peak and at the 0 °C peak time,
from the schematic on the drift bench (`signoff sim signoff/islenta.toml drift`, or the
deck it writes run in ngspice at one code and temperature at a time):

| Attempt | Load and bank | typical | slow | fast |
|---|---|---|---|---|
| 1, ramped start (1649bd7) | rppd in series with rhigh, 38% rhigh | −0.24% | +9.05% | +2.95% |
| 1, each temperature from its op (027741e) | the same | +2.46% | +0.55% | +4.59% |
| 2, top code only (652e91c) | rppd 171 Ω beside rhigh 194 Ω, 47% of the conductance in rhigh | +0.26% | −0.59% | +0.69% |
| 2, worst of codes 1 to 3 (85208b9 and its decks) | the same | +2.04% (code 1) | +1.38% (code 1) | +2.35% (code 1) |
| 3, worst of codes 1 to 3 (90ee223 and its decks) | switches 3 times wider (w=90u, ng=15) with rhigh in series, 17.5 Ω a side for code0 and half that for code1; C0 177 fF, C1 436 fF; 54% rhigh share | +0.85% (code 1) | +0.74% (code 1) | +0.74% (code 1) |

Attempt 3's rhigh takes back the switches' rise, so the code0 branch reads 54.2, 53.8 and
53.8 Ω at 0, 27 and 100 °C at typical. A 55% rhigh share would have centred the codes
better, but the drift bench found no op at 100 °C at typical with it (6c4d4ab), so the
share stayed at 54%. The bank change costs code 3 about 0.35 dB of boost and 4% of main
cursor at typical.

Attempt 3 was first withdrawn because the model bench's ac operating points at typical
failed every stepping method on it. That was the start of the model's transfer runs, not
the circuit: the runs coupled the channel model to the receiver at DC, and the fitted
network's controlled sources defeat gmin stepping. With the board capacitors at the
receiver end those runs converge on attempt 3 (note on the model's ac operating point),
so the schematic holds attempt 3 again.

## Attempt 3 in the schematic

The drift bench on attempt 3, working tree of branch frontend (schematic, `signoff sim
signoff/islenta.toml drift --corner C`):

| Corner | code 1 | code 2 | code 3 | drift_pct | CPU s |
|---|---|---|---|---|---|
| typical | +0.85% | +0.48% | +0.21% | +0.85% | 536 |
| fast | +0.74% | not rerun | not rerun | not printed | stopped |
| slow | +0.74% | +0.33% | +0.04% | +0.74% | 520 |

The fast run was stopped after code 1, which is the worst code at every corner in the
earlier runs of attempt 3 (+0.43% and +0.16% at codes 2 and 3), to leave the CPU to the
ctle bench. Slow and slow_cold share process and supplies and the bench sets both
temperatures itself, so they give the same run. gain_drift is met at every corner, with
0.15 points to spare at typical and code 1. CPU s is the user time of the signoff command
on a machine shared with other runs.
