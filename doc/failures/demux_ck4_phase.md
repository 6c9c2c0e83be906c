# ck4 cannot match a line's delay, so it takes a quarter-period-early phase

## Symptom

A ck4_drv built like cml2cmos but with the taper a 113 fF clock load needs was about
100 ps slower than a line at typical. Driven from the second div2's slave output, its
falling edge landed at 80 to 90% of the line bit; driven from the inverse, at 28 to 38%,
and the error grew at the corners because the extra delay is CMOS delay that scales by
0.74 to 1.35. AC-coupled, self-biased first stages gave a faster chain at typical but
did not toggle at slow_cold (the self-bias drifted with the duty cycle).

## Cause

A line needs one inverter after the level shift, while a 4 GHz clock into 113 fF needs a
fan-out-2 taper of five stages at slow_cold. Only four phases of the 4 GHz clock exist
(0, 62.5, 125 and 187.5 ps), so the remaining mismatch must be small for the falling edge
to stay within 30 to 70% at every corner.

## Fix

div2 takes qp/qn from its master latch, which leads qf by a quarter period. ck4_drv keeps
the DC-coupled front of cml2cmos, whose common-mode loop works at slow_cold, and the taper
stays at fan-out 2. The falling edge then lands at 52 to 62% of the bit at typical, 47 to
55% at fast and 53 to 71% at slow_cold. The slow_cold margin is thin in both directions: a
skewed taper or a 2 um first NMOS, each meant to pull the edge a few ps earlier, stopped
the chain toggling at 4 GHz there. Rerun typical, slow_cold and fast after any change.
