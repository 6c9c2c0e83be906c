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

At slow the settling run converged (2378 iterations, 958 CPU s of operating point and 15
CPU s of transient, with 3 ps time steps), but the direct Newton pass of the first ac
operating point failed even with every outer node, the thermal nodes included, held by its
nodeset, and ngspice went on to dynamic gmin stepping. The cause is the junction start
that the note on the slow corner's operating point describes. In the first Newton
iteration every junction sits at its critical voltage, whatever the nodesets say.

Above room temperature the bench now flags every npn13G2 `off` (`slice::junctions_off`)
before its analyses, so ngspice starts the junctions at zero and the nodesets carry the
direct Newton pass. On an earlier netlist of the slice at slow, the first ac operating
point then converged in 20 iterations and 18 to 23 CPU s (two runs), and its node
voltages matched the settled slice within 45 mV.

At typical the same flag sent the first pass into dynamic gmin stepping, so it is not used
up to room temperature. The decks at typical, slow_cold and fast are unchanged, and the
typical run gave the same figures before and after (0.9403, 0.9142 and 0.9411 mV rms).

On the present netlist the bench has not reached that point at slow. Its settling run,
with the clock held low and the start of the note on the slow corner's operating point,
failed every method in a run outside signoff: dynamic and true gmin stepping, source
stepping and the transient operating point, after 4098 iterations and 2060 CPU s, with
NaN on every node at the end. Under `signoff sim`, with other runs on every core, the same
run reached the bench's 30-minute time-out still in its operating point. So `input_noise`
still has no figure at slow.

The same operating point with the clock stopped high (+3 mA, as the headroom bench
starts) also failed dynamic gmin stepping at slow, and we stopped it in true gmin stepping
after 28 CPU minutes. What is left is a start for the slice at 100 °C that converges on the
present netlist, for which the variants in the note on the slow corner's operating point
did not give one.
