# The offset sizing widens the decision band

## Symptom

With ten instances a side in the master's sample and hold pairs of slicer_ff, the
flip-flop kept its previous decision over 6.48 mV of the slicer input at typical, against
4.91 mV with the former two-instance sample pair and four-instance hold pair. Both figures
are from the band bench (`signoff sim signoff/islenta.toml band --corner typical`,
schematic, working tree of branch slicer, with the adder of 92 Ω emitter resistors in
both). The former flip-flop's run took 12.6 CPU s of operating point and 222 CPU s of
transient over 3972 time points, the new one 15.8 and 231 CPU s over 3968.

The first run of the bench also stopped on its own check: near the threshold the slave's
output stayed at 20 to 30 mV for a cycle before it turned, which the bench took for no
decision.

## Cause

The master's hold phase starts from a few millivolts, and its hold pair must regenerate
that before the slave passes it on. Twenty more Nx=1 devices on mp and mn add their
collector-base and base-emitter capacitance, so the regeneration over half a clock period
grows less, and a larger start is needed to overturn the slave's previous state.

The small outputs next to a flip are the same memory seen in the slave. The flip-flop
settles to a full decision in the following cycle.

## Fix

None for the band, which the specification does not limit and the model carries. The
offset budget is the requirement, and the hold current stays at half the sample current.
The bench reads each decision by its sign and fails only on an output under 2 mV at a
reading, or a run whose output never reaches 50 mV.
