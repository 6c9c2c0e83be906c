# CTLE gain read from ac disagreed with the DC levels

## Symptom

The first ctle bench took the DC gain from an ac point at 1 MHz and then printed a
compression of −1.9% on a ±400 mV input, so the output seemed larger than linear.

## Cause

The npn13G2 model carries self-heating with a thermal time constant of microseconds. At
1 MHz the junction temperature no longer follows the signal, while in an operating point
the warmer transistor of the pair draws still more current. The static gain of the
degenerated pair is about 2% above the gain at 1 MHz at the typical corner.

A second trap showed up on the way: `ac lin 2 f1 f2` in ngspice returns a single point, not
the two end points. `ac lin 1 f f` for each frequency is safe.

## Fix

The bench now takes the DC gain from two operating points (±10 mV at the source) and
refers the boost, the compression and the ±400 mV drive to it. The boost is therefore
referred to the static gain, which is the larger one, so it reads about 0.2 dB lower than
against 1 MHz.
