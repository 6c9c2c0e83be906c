# Main cursor drift at the process corners

## Symptom

The first load that cancels the termination's drift, rppd in series with rhigh (38% of the
91 Ω), met the gain_drift row at typical and missed it at slow and fast. The drift bench
then started each temperature from zero supplies with a 100 ns ramp and read −0.24% at
typical, +9.05% at slow and +2.95% at fast.

Part of that miss was the bench. At slow the ramped start had not settled when the pulse
left the transmitter: it read a main cursor of 198.1 mV at 0 °C, where an operating point
gives 327.2 mV on the same circuit. Once each temperature started from its own operating
point (thermal nodesets and `noopiter`, as in the note on the slow corner's operating
point), the same circuit read +2.46% at typical, +0.55% at slow and +4.59% at fast on the
main cursor, and +2.37%, +0.43% and +4.36% at the 0 °C peak time. So it still missed, at
typical and fast.

## Cause

Two terms tilt the drift towards the fast corner, and both come from the resistor
corners. Values from an operating point of each resistor alone (ngspice, kit models):

| Term | typical | slow (wcs) | fast (bcs) |
|---|---|---|---|
| rsil termination a side, 0 °C and 100 °C (Ω) | 40.2, 53.9 | 45.6, 61.0 | 34.9, 46.7 |
| rise of the pad level from the row above, Rt / (Rt + 50 Ω), 0 to 100 °C | +16.4% | +15.3% | +17.6% |
| fall of the series load from its resistors, 0 to 100 °C | −7.7% | −8.2% | −7.2% |

- A lower termination lets a larger part of its own rise through to the pad, so the pad
  level drifts 2.3% more at fast than at slow.
- rhigh moves ±25% with the process and rppd ±10%, so at the bcs corner the rhigh share of
  a series load falls from 39% to 36% of the resistance and at wcs it rises to 41%. The
  series load cancels least where the termination drifts most.

Together these make about 3.2% of the 4.0% between fast and slow. The rest (about 0.9%)
comes from the active devices, which we did not split further. The load had also been
sized on the ramped bench, which read typical 2.7% too low.

## Attempt 2: rppd beside rhigh

The two resistors of each load sit in parallel, rppd 8 × 5.0 µm (171 Ω) beside rhigh
10 × 1.3 µm (194 Ω), 91 Ω as before. In parallel the resistors share the conductance, and
the rhigh share rises where its resistance falls. It is 47% at typical, 51% at bcs and 44%
at wcs, so from 0 to 100 °C the load falls by 10.0% at typical, 9.3% at slow and 10.9% at
fast. It now falls most where the termination rises most. The emitter network and the RC
bank did not change, so the zero stays where it was.

Scaling the attempt-1 figures by the new load's fall, we expected about −0.1% at typical,
−0.7% at slow and +0.4% at fast. The drift bench read, each temperature from its own
operating point, the larger of the two changes kept as drift_pct:

| Corner | main cursor 0 °C, 100 °C (mV) | change at own peak | change at the 0 °C peak time | drift_pct |
|---|---|---|---|---|
| typical | 293.5, 294.3 | +0.26% | +0.19% | +0.26% |
| slow | 331.6, 330.1 | −0.47% | −0.59% | −0.59% |
| slow_cold | 331.6, 330.1 | −0.47% | −0.59% | −0.59% |
| fast | 244.5, 246.2 | +0.69% | +0.59% | +0.69% |

The row is met at every corner, with 0.31% to spare at fast. Slow and slow_cold share the
process and supplies and the bench sets both temperatures itself, so they give the same
run. The boost at the top code stays between 8.2 and 9.1 dB and the return loss between
−11.1 and −12.7 dB in the ctle and pad runs of that design.

## Open at the lower codes

Both attempts were judged at the top code, where the row is benched. At code 2 the same
load reads +1.09% at typical, +0.34% at slow and +1.57% at fast, 0.83 to 0.93 points
above code 3 at every corner. Between the two codes and the corners the change spans 2.16
points, more than the 2 points of the row's window, so no shift of the rhigh share holds
both codes. At typical, codes 0 and 1 read +2.20% and +2.04%, so the drift falls as the
boost rises, and the load cancels it fully only at the top code. Code 0 switches no bank
capacitor in, so the part of the drift that depends on the code comes from the bank and
its switches. We have not split it further.

## Runs

- Attempt 1 on the ramped bench: `signoff sim signoff/islenta.toml drift --corner C` at
  typical, slow and fast on the drift deck of commit 1649bd7.
- Attempt 1 from an operating point: `signoff sim signoff/islenta.toml drift --corner C` at
  typical and fast on commit 027741e, and at all three corners the deck that signoff wrote
  for attempt 2, run in ngspice with the attempt-1 ctle netlist in place of the new one
  (typical and fast agreed with the signoff runs to the last digit printed).
- Attempt 2: `signoff sim signoff/islenta.toml drift --corner C` at each of the four
  corners, on commit 652e91c.
- Lower codes: the attempt-2 decks that signoff wrote at typical, slow and fast, run in
  ngspice with the code lines changed (code 2 at all three, codes 0 and 1 at typical).

## The row over codes 1 to 3

The model chooses code 2 at typical and code 1 at slow and slow_cold, so the drift bench
now steps the CTLE through codes 1, 2 and 3 and prints the largest change as drift_pct.
With attempt 2's load, `signoff sim signoff/islenta.toml drift --corner typical` on commit
85208b9 read +2.04% at code 1, +1.09% at code 2 and +0.26% at code 3, so the row is
missed at typical with +2.04%. It stays in `signoff/pending` after two recorded attempts.
A third attempt has to cancel the part of the drift that follows the bank and its
switches, without moving the zero.

## Where the lower codes differ

We ran the drift deck at typical with one group of devices held at 0 °C in the 100 °C run
(instance `trise` or `dtemp` of −100 K), and read the main cursor at its own peak:

| Held at 0 °C in the hot run | code 1 | code 3 |
|---|---|---|
| nothing (attempt 2 as it stands) | +2.04% | +0.26% |
| bank switches S0 and S1 | +2.25% | +1.53% |
| thr_adder, slicer_ff and thr_dac | +2.45% | not run |

The bank switches alone make 1.07 of the 1.78 points between code 1 and code 3. An
sg13_hv_nmos with its gate at vcc rises from 51 Ω to 74 Ω (+44%) between 0 and 100 °C at
typical, and by 43% to 46% at fast and slow (operating points of the former 30 µm switch
alone). Above the zero that resistance sits in series with the bank capacitance and limits
the boost, so the main cursor of the top code, which owes most to the boost, loses most
when hot. The capacitors (cap_cmim) and the 30 kΩ bias resistors RB were not split out,
since the switches account for most of the difference, and we did not split the rest
(about 0.7 points) further.

## Attempt 3: bank branches that hold their resistance

Each switch is now three times wider (w=90u, ng=15), and each branch carries rhigh in
series on both sides, 17.5 Ω a side for the code0 branch and half that for code1. The
rhigh fall takes back the switch's rise, so the code0 branch reads 54.2 Ω, 53.8 Ω and
53.8 Ω at 0, 27 and 100 °C at typical, against 51.1 Ω, 56.7 Ω and 73.7 Ω before. At slow
and fast it stays within 1.4% between 0 and 100 °C (operating points of the branch alone).
The emitter resistors are unchanged, and the termination's drift is still taken back in
the load alone. Because the wider switches bring more capacitance when off, C0 went from
232 fF to 177 fF and C1 from 464 fF to 436 fF, which keeps codes 1 and 2 near their former
boost. Without the switches' drift every code sat 1.5 to 2.3 points high, so the rhigh
share of the load went from 47% to 54% (rhigh 10 × 1.12 µm beside rppd 8 × 5.8 µm, 91 Ω).

Two steps on the way, at typical on the former load and capacitors:

| Bank | code 1 | code 2 | code 3 |
|---|---|---|---|
| switches 2.2 times wider, 15 Ω rhigh a side | +2.19% | not run | +1.28% |
| switches 3 times wider, 17.5 Ω rhigh a side | +2.27% | +1.92% | +1.51% |

The second matches the run with the switches held at 0 °C, so the rhigh cancels the
switches' drift. The spread over the codes fell from 1.78 to 0.76 points.

A rhigh share of 55% (rhigh 10 × 1.09 µm beside rppd 8 × 6.0 µm) would have centred the
codes better, but with it the drift bench found no operating point at 100 °C at typical
and code 1: dynamic and true gmin stepping, source stepping and the transient operating
point all failed on a NaN in the bias cell. We kept 54%, which converged in every run
below.

With the 54% share, drift of the main cursor from 0 to 100 °C:

| Corner | code 1 | code 2 | code 3 |
|---|---|---|---|
| typical | +0.85% | +0.49% | +0.21% |
| slow and slow_cold | +0.74% | +0.33% | +0.04% |
| fast | +0.74% | +0.43% | +0.16% |

The row is met at every corner, with 0.15 points to spare at typical and code 1. The
spread over the codes is now 0.6 to 0.7 points at every corner, and the corners sit within
0.2 points of each other at each code. What is left follows the boost and was not split
further. The bank change costs code 3 about 0.35 dB of boost and 4% of main cursor at
typical, and raises code 0 from 1.4 to 3.5 dB (see the front-end temperature note).

Runs for attempt 3:

- Split by device group, and the two steps on the way: the drift deck that signoff wrote
  at typical on commit 6158e1e, one ngspice run for each code and temperature, with the
  instance temperature offsets or the bank netlist changed.
- Branch resistance over temperature: operating points of the switch and its rhigh alone
  at typical, slow and fast.
- The 54% share: `signoff sim signoff/islenta.toml drift --corner typical` on commit
  90ee223, and at slow and fast the deck that signoff writes for that corner, one ngspice
  run for each code and temperature (main cursor at its own peak).
- The 55% share: `signoff sim signoff/islenta.toml drift --corner typical` on commit
  6c4d4ab, stopped after the failed operating point.

## Attempt 3 withdrawn

The model bench on attempt 3's bank (`signoff sim signoff/islenta.toml model`, all four
corners) could not use it. At typical, every ac operating point of the front end with its
three slicers failed dynamic gmin stepping, and those of codes 1 and 3 and of the trim
code also failed true gmin and source stepping. Their transient operating point then
finished in a state in which the front end has almost no gain: the pulse of code 1 peaked
at −0.0033 V/V, and the fit stopped on it. Before the change every one of those operating
points converged by dynamic gmin stepping. The lane at slow was still in dynamic gmin
stepping when it was stopped. The schematic, the ctle bench and the drift bench went back
to attempt 2, so the figures in the README are attempt 2's, and gain_drift stays pending
after three recorded attempts with attempt 2's worst figure, +2.35% at fast and code 1.
A fourth attempt needs the bank's temperature compensation without the extra branch
resistance and switch capacitance that upset the operating point, or a start of the
front end's operating point that holds with them.
