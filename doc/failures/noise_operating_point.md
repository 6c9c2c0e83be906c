# Noise analyses lose the settled slice

## Symptom

The noise bench gives its ac and noise analyses the node voltages of a settled transient
as `.nodeset`, because those analyses cannot hold an `.ic`. With `.options noopiter` the
first of these operating points failed dynamic and true gmin stepping at typical, once
the clock was held in the master's sampling phase, and was still in source stepping after
4 CPU minutes, when we stopped it.

## Cause

ngspice applies a `.nodeset` only until the first step of gmin stepping converges, and that
step is taken with a shunt conductance of about 1 mS on every node. The later steps start
from a circuit far from the slice, without the nodesets, so the latches are free to leave
their states, and the nodesets are of little help.

## Fix

The noise bench leaves out `noopiter`, so each of its operating points starts with a direct
Newton pass from the nodesets. At typical every one of them converged in that pass, and
the whole noise run (three ac and three noise analyses and four further operating points) cost
197 CPU s after the 166 CPU s operating point of the settling run.

## At the slow corner

The fix does not hold at slow. There the settling run converged (2378 iterations, 958 CPU s
of operating point and 15 CPU s of transient, with 3 ps time steps), but the direct Newton
pass of the first ac operating point failed even with every outer node, the thermal
nodes included, held by its nodeset, and ngspice went on to dynamic gmin stepping. We
stopped the run 8 CPU minutes into the noise deck, because with the settling run it would
have passed the bench's 30-minute time-out, so `input_noise` still has no figure at slow.
It fits the failure that the note on the slow corner's operating point describes for a
junction started at its critical voltage at 100 °C, which the nodesets of the outer nodes
did not prevent here.

What is left to try, none of it run yet:

- the thermal nodes held at 0 K, as in the start of the transient benches, with the other
  outer nodes from the settled slice;
- a noise deck of the front end, the three slicers and their level-one loads, whose
  operating point costs seconds instead of 16 minutes, so that a failed start can fall
  back to source stepping within the time-out.
