# Hold pair of Nx=1 devices barely regenerates

## Symptom

The first slicer_ff had Nx=1 hold pairs at I2 = 2 mA and 70 Ω loads. On a PRBS at
16 Gb/s it decided ±10 mV but gave only 37 mV at the output half a bit after the clock
edge, and the slave output decayed while it was meant to hold. The master's differential
output grew by less than 2× during its whole hold phase.

## Cause

The small-signal loop gain of the hold pair was 1.1 at 1 GHz (typical), not the 3 that
I2·R/(2V_T) promises. An npn13G2 of Nx=1 has about 37 Ω of series resistance seen from the
emitter (re = 28.5 Ω plus the base resistance over β), so at 1.2 mA its gm is 14 mS at
DC and 17 mS at 1 GHz, against 45 mS for an ideal device. With I2·R held near 0.15 V by the
0.3 V forward base-collector limit on I1·R, the loop gain is
R/(V_T/I_c + 37 Ω/Nx), which is near 1 for Nx=1.

## Fix

- Measure the loop gain with the loop opened at the hold pair bases (AC above the
  thermal pole, near 1 GHz), not from the hand formula.
- Size the hold pairs for low current density: four Nx=1 units per side (0.25 mA per
  unit at balance) give a loop gain of 1.9 at typical and 1.5 at 100 °C. Larger devices
  raise the DC gain further but add enough capacitance that the output at mid-bit gets
  smaller (Nx=8 halved it at the slow corner).
- The same applies to any CML latch here whose hold pair runs near the peak-fT current
  density.
