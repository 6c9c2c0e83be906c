# The offset sizing widens the decision band

## Symptom

With ten instances a side in the master's sample and hold pairs of slicer_ff, the
flip-flop kept its previous decision over 6.35 mV of the slicer input at typical, against
4.84 mV with the former two-instance sample pair and four-instance hold pair. Both figures
are from the band bench (`signoff sim signoff/islenta.toml band --corner typical`,
schematic, working tree of branch slicer, with the adder of 92 Ω emitter resistors in
both), read again from each run's decision table by the bench's final measurement. The former flip-flop's run took 12.6 CPU s of operating point and 222 CPU s of
transient over 3972 time points, the new one 15.8 and 231 CPU s over 3968.

The bench's first runs also stopped on its own check, which took an output under 30 mV
and then under 2 mV at a reading for no decision. At typical the slave's output stayed at
20 to 30 mV for a cycle before it turned. At slow (100 °C) it crossed zero gradually,
about 16 mV a millivolt of input, over the cycles either side of each flip.

## Cause

The master's hold phase starts from a few millivolts, and its hold pair must regenerate
that before the slave passes it on. Twenty more Nx=1 devices on mp and mn add their
collector-base and base-emitter capacitance, so the regeneration over half a clock period
grows less, and a larger start is needed to overturn the slave's previous state.

The small outputs next to a flip are the same memory seen in the slave. At 100 °C the
hold pairs regenerate less in half a period, so near the threshold the flip-flop acts as
a sampled amplifier and the level-one demux2 completes the decision.

## Fix

None for the band, which the specification does not limit and the model carries. The
offset budget is the requirement, and the hold current stays at half the sample current.
The bench places each flip where the slave's output, read once a clock period, crosses
zero between two readings, and fails a run whose output never reaches 50 mV.

## Band at the corners and the ramp's rate

Band bench runs on the resized flip-flop (schematic, working tree of branch slicer). The
runs with a slow ramp of 0.2 mV a clock period over ±4 mV are read again by the final
measurement from their decision tables. At fast the upward flip fell outside
that window, in the 2 mV steps, so the bench's window is now ±8 mV at 0.25 mV a period.

| Corner | band (mV) | middle (mV) | ramp (mV a period) | transient (CPU s) |
|---|---|---|---|---|
| typical | 6.76 | +0.37 | 0.25 | 174 |
| typical | 6.35 | +0.40 | 0.2 | 231 |
| slow_cold | 6.18 | +0.41 | 0.2 | 210 |
| slow | 1.61 | +0.61 | 0.2 | 244 |
| fast | 9.01 | +0.49 | 0.25 | 163 |
| fast | 11.42 | +0.95 | 0.2 (flip in 2 mV steps) | 257 |

The band follows the ramp's rate: 6.35 mV at 0.2 mV a period and 6.76 mV at 0.25 mV a
period at typical, and 8.7 to 9.7 mV on the five mismatch seeds at 1 mV a period. So part
of it is memory longer than one decision, which the slow ramp holds for hundreds of
periods. We have not traced it; the npn13G2 thermal nodes are one candidate. The bench's
figure is the one at 0.25 mV a period.
