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

A direct Newton pass is the step that fails at 100 °C when it starts from the junctions'
critical voltages (see the note on the slow corner's operating point). Here every outer
node, the thermal nodes included, is held by its nodeset from the first iteration on.
