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

On the present netlist the settling run, with the clock held low from the start, failed
every method at slow in a run outside signoff: dynamic and true gmin stepping, source
stepping and the transient operating point, after 4098 iterations and 2060 CPU s, with
NaN on every node at the end. Under `signoff sim`, with other runs on every core, the same
run reached the bench's 30-minute time-out still in its operating point. With the clock
stopped high (+3 mA, as the headroom bench then started) dynamic gmin stepping failed as
well, and we stopped the run in true gmin stepping after 28 CPU minutes.

## Settling from the lane's operating point

The settling run now starts from the operating point that the lane finds at slow (clock
and input at rest, the lane's trained codes and CTLE code 1), and the codes, the CTLE code
and the clock ramp to those of the noise runs over the first 50 ps of a 5 ns transient
(note on the slow corner's operating point). The clock source of that run has no DC value,
because ngspice takes a source's DC value for the transient's operating point too. Its
6 mA across the couplings and the termination hold the pads about as far apart as the
3 mA DC current of the ac analyses does through the termination alone.

At slow that settling run converged (2084 iterations, 686 CPU s of operating point and
109 CPU s of transient). The first ac operating point after it then converged in its
direct Newton pass with every npn13G2 `off`. The noise analysis that followed in the same
ngspice run did not: its direct Newton pass met the NaN of the temperature limiting
function, and dynamic and true gmin stepping and source stepping failed. A `reset`
before each analysis, with the `off` flags and the input current set again, changed
nothing. The same noise analysis as the first analysis of a fresh run converged in 25
iterations and 17 CPU s, so above room temperature every operating point of the bench
(probe, balance, ac and noise for each slicer, ten in all) now has an ngspice run of its
own. The bench carries the secant step and the results between the runs. Up to room
temperature the settling run keeps the clock held low from its operating point, and all
analyses stay in one run, as before. The lane's start gave 0.9435 mV rms at typical
(`signoff sim signoff/islenta.toml noise --corner typical`, 214 CPU s of settling
operating point and 135 of analyses), against 0.941 from the held clock.

## Figure at slow

The bench run at slow with this start (outside signoff, present schematic netlists, the
slow header of `signoff sim`, 1228 CPU s in all) reached the analyses of the middle
slicer, which sit on the settled slice. Its master gain was 0.9824 and its output noise
1.0081 mV rms, so its input-referred noise is 1.026 mV rms, above the 1.0 mV of
`input_noise`. We have not analysed where the extra noise comes from. At typical the same
slicer reads 0.914 mV rms, and the worst slicer reads 0.941 at typical and 0.924 at
slow_cold.

The outer slicers were not reached. Their probe operating point (the input held at level
−1 by a DC current of −2.67 mA, from the nodesets of the settled slice with its input at
rest) met the NaN in its direct Newton pass and failed dynamic and true gmin stepping and
source stepping, and we stopped it in the transient operating point after 289 CPU s. We
estimate that the current moves the pads about 0.37 V from their nodesets, from the
stopped clock's 0.412 V for 3 mA through the same termination. From the same nodesets
the operating point at 0 mA converged in 25 iterations and 23 CPU s, but at −0.5 and
−1 mA the direct Newton pass met the NaN as well and went on to gmin stepping, so a
smaller probe does not help. We did not try steps that pass each solution on as the
next nodesets. A settling run with the probe and balancing currents ramped in the
transient is the next step. Until then the bench fails at slow, and `input_noise` is
unmet there by at least the middle slicer's 1.026 mV rms.
