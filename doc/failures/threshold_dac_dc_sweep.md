# A DC sweep over the DAC codes falls back to gmin stepping at every step

## Symptom

A `.dc` sweep of the code through thr_dac, thr_adder and the bias cell took 200 to 500
Newton iterations per code, more than two minutes at the typical corner. With the KLU
solver it was faster, but one mismatch sample stopped at a code step with "source
stepping failed" in the bias cell, and a high-gain nulling source on the adder output
settled on false solutions at some codes.

## Cause

A code step moves the switch gates of at least one cell by 1.2 V at once. The PSP models
(OSDI) carry no voltage limiting, so the first Newton step leaves the neighbourhood of the
solution, and ngspice restarts the point with gmin stepping, which also re-solves the
bandgap from scratch. Two things in the DAC made it worse: the off cascode source floats
on leakage, and each current source is four 10 um sections in series whose inner nodes
sit at a few tens of millivolts. Single-cell flips in a DAC-only deck converged in 40 to
80 iterations; with the bias cell, the adder and the latch attached most flips did not.

## Fix

The dac bench steps the code in a transient instead, where every edge is a small,
well-conditioned step. Each code holds for 2^-17 s, the inputs follow a Gray code so each
edge moves one input, and gear steps of at most a quarter slot settle the current-source
gate line (time constant near 2 us) before the slot ends. The model's run of each DAC line
alone steps the lines in one transient in the same way, from a single operating point. The drive follows v(refp,refn) and a slow
integrator trims the rest of the adder offset; its gain ramps in over the first
microsecond, so the operating point is solved open loop.
