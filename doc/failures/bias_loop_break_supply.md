# Open-loop AC test reads positive feedback through the supply resistor

## Symptom

A loop-gain run of the V_BG/R converter, with the loop broken at the gate of the
converter PMOS by a 1 kH inductor and a 1 F capacitor, showed 180° of phase at DC, as if
the loop were positive feedback. The closed loop settled correctly in every transient.

## Cause

Two effects added up. At 1 kHz the 1 kH inductor is only 6 MΩ, no more than the
impedance of the high-ohmic amplifier output, so the break was not open. And with the loop
open the mirror gate line swung hundreds of volts in the small-signal sense, so the mirror
currents times the 2 Ω supply resistor moved vcc by more than the injected signal, and
that path dominated the result.

## Fix

Break the loop with 1 GH and 1 kF, start the sweep at 0.1 Hz, and make the supply ideal
(`alter` the supply resistor to 1 µΩ) in the loop-gain deck only.
