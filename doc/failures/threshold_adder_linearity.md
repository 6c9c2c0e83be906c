# Light degeneration makes the replica summer's end steps depend on tail matching

## Symptom

With 98 ohm emitter resistors the nominal dac bench was flat, but in the 20-sample
mismatch run the steps next to codes 0 and 255 were up to 8% larger or smaller than the
average LSB, and four samples had a step above 2.5 mV.

## Cause

At +-300 mV the pairs of a lightly degenerated summer are steered to y = 0.9. The
crossing is exact only while both pairs are the same circuit; the two 20-unit tails match
to about 1%, and at that compression a 1% tail ratio turns into a slope error of several
percent in V(inp,inn) against V(refp,refn). Over ten adder-only samples the rms slope
error at +-290 mV was 4.7% with 98 ohm, 0.7% with 142 ohm and 0.4% with 185 ohm.

## Fix

142 ohm emitter resistors. The gain falls from 0.67 to 0.52 at zero threshold and rises
from 0.37 to 0.44 at +-300 mV, and the end-step error drops below 2%.
