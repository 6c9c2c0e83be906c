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
