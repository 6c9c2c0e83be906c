# Noise analyses lose the settled slice

## Symptom

The ac and noise analyses of the noise bench need plain operating points, which start from
the node voltages of a settled transient as `.nodeset`. At typical, with `.options noopiter`,
the first of them failed dynamic and true gmin stepping. At slow a direct Newton pass met
the NaN of the temperature limiting function, a second operating point in the same ngspice
run failed every method, and the outer slicers' probe (the input held at level −1 by a DC
current of −2.67 mA from the nodesets of the idle slice) found no solution. In CI the slow
bench reached its 30-minute time-out.

## Cause

- ngspice holds a `.nodeset` only until the first step of gmin stepping converges, with
  about 1 mS on every node. The later steps start far from the slice, and the latches are
  free to leave their states.
- At 100 °C every junction starts at its critical voltage from the 27 °C saturation current,
  whatever the nodesets say (note on the slow corner's operating point). ngspice recovers
  from one NaN a run, so only the first operating point of a run converges there.
- A current applied in one step moves the pads far from their nodesets: −2.67 mA moves them
  about 0.37 V at slow (from the stopped clock's 0.412 V for 3 mA through the same
  termination), and the direct Newton pass leaves the slice.

## Fix

- Every operating point of the analyses is a direct Newton pass (no `noopiter`) from the
  nodesets of a state that the settling run has reached at the same input. Above room
  temperature every npn13G2 is flagged `off` first and each analysis has an ngspice run of
  its own.
- The settling run ramps the input current instead of stepping it. After the lead it
  sweeps the current down to the Norton current of a transmitter at level −4 (−10.67 mA),
  up to +4 and back to zero, at one rate, over 2 ns. Each outer master crosses its balance
  once on the way out and once on the way back. A secant step between the two sweep points
  around each crossing (`measure::balance_current`) gives the current, and the mean of the
  two crossings, and of the two interpolated states, cancels the slice's delay behind the
  sweep. The current is corrected for what flows through the source resistors, because the
  couplings are open at DC.
- The middle slicer is read with the input idle, from the state before the sweep.

At typical every operating point of the analyses converged in its direct Newton pass. At
slow the middle slicer's did, but the first outer slicer's, from the mean of its two
crossing states, met the NaN and went to gmin stepping, which failed. The same happened
with every thermal node moved by 5 ns (rth·cth of an npn13G2) times its rate of change at
the crossing, to undo the lag of the temperatures behind the sweep. So the bench still
fails at slow. From the state of the outward crossing alone, at its own current, the same
operating point converged in 25 iterations, but that state trails the sweep, and the
master was left 17.7 mV off balance. A sweep slow enough that one crossing lies within a
few mV of balance (legs of 2 ns or more), or a state that the slice has held at the
balance current, is the next step. Either costs several hundred CPU s of transient at slow
unless the settling run starts from an operating point that converges in a few Newton steps.

## Runs

Schematic netlists. CPU seconds are those of ngspice on a machine shared with other runs,
so identical runs differ by up to a factor of 2.5.

| Start | Corner | Result | CPU s |
|---|---|---|---|
| `noopiter`, nodesets of the settled slice | typical | first op failed gmin stepping, stopped in source stepping | 240 |
| direct Newton, one run, probes stepped | typical | 0.9403, 0.9142, 0.9411 mV rms | 166 settling op, 197 analyses |
| the same | slow, earlier netlist | settling 2378 iterations; first ac op left direct Newton for gmin stepping | 958 op, 15 transient |
| npn13G2 `off` | slow, earlier netlist | first ac op 20 iterations, within 45 mV of the settled slice (two runs) | 18 to 23 |
| npn13G2 `off` | typical | first pass went to dynamic gmin stepping | |
| clock held low from its operating point | slow | every method failed, NaN on every node, 4098 iterations; under `signoff sim` the 30-minute time-out | 2060 |
| clock stopped high (+3 mA) | slow | dynamic gmin stepping failed, stopped in true gmin stepping | 1680 |
| lane's operating point, 5 ns lead | slow | settling 2084 iterations; the noise op after the ac op in the same run failed every method, also after `reset` | 686 op, 109 transient |
| the same noise analysis first in a fresh run | slow | 25 iterations | 17 |
| lane's operating point | typical | 0.9435 mV rms against 0.941 from the held clock | 214 op, 135 analyses |
| a run per operating point, probes stepped | slow | middle slicer: gain 0.9824, 1.0081 mV out, 1.026 mV rms in; outer probe at −2.67 mA failed every method, stopped in the transient op; at 0 mA 25 iterations, at −0.5 and −1 mA NaN and gmin stepping | 1228 in all, probe 289, 0 mA 23 |
| swept input, 1 ns legs (working tree of branch noise before e882def) | typical | 0.9435, 0.9159, 0.9446 mV rms, residuals −1.26, −0.63, +1.51 mV | 549 op (1002 iterations), 158 transient, 416 analyses (38 to 58 iterations a run) |
| swept input, 0.5 ns legs, adder gain raised (commit 563eb3d) | typical | 0.7674, 0.6859, 0.7717 mV rms, residuals −1.60, −0.90, +1.79 mV | 524 op (975 iterations), 89 transient, 384 analyses (38 to 58 iterations a run) |
| the same (commit 98e1e01, outside signoff) | slow | settling 1716 iterations; middle slicer gain 1.3655, 1.0536 mV out, 0.7716 mV rms in (25 iterations an op); first outer ac op failed direct Newton and dynamic gmin stepping, stopped in true gmin stepping | 1508 op, 281 transient, 100 middle slicer, 240 outer op |
| the same with the thermal nodes moved | slow | outer ac op went to dynamic gmin stepping, stopped | 90 |
| the same from the outward crossing's state and current | slow | outer ac op 25 iterations, gain 1.1229, residual 17.7 mV | 43 |
| swept input, 0.5 ns legs, adder gain raised (commit 563eb3d) | fast | 0.7058, 0.6390, 0.7094 mV rms, residuals −1.69, −0.92, +1.83 mV | 316 op (915 iterations), 78 transient, 275 analyses (46 to 50 iterations a run) |

## Later runs

With the lane's starts at its own controls (commit 9dedbfd), the settling run starts from
the committed start at every temperature, because from the plain start the typical
operating point took 400 CPU s of gmin stepping. The analyses up to room temperature leave
out the nodesets of substrate and thermal nodes: ngspice clears every nodeset's row against
every node on each iteration until it releases them, and 3029 nodesets held the slice at
2.5 s a load, while the 1238 left give the same typical operating point to 1e-9 V in 40% of
the time. The noise sweep takes ten points a decade, 0.15% below twenty at typical. At
slow, with all nodesets kept, slicer 0's operating point converged by source stepping and
slicer 2's failed (branch h-noise, outside signoff); without the substrate and rppd
nodesets slicer 0's failed too. In the CI run of commit 9b052dc, with eight runs at a time,
the slow bench ran past its 30-minute time-out. Typical, slow_cold and fast read 0.5872,
0.5566 and 0.5551 mV rms there; run alone on branch h-noise they took 528, 444 and 422 CPU s,
against 906 CPU s at typical before.

## Balance at DC when hot

With the DAC's currents doubled, the slow bench gave no figure: from the sweep's balanced
state (a point of a moving transient) the stepping reached slicer 0's operating point 11.3
mV off balance, over the bench's 10 mV gate, and none for slicer 2. Source stepping alone,
npn13G2 off, reached both at the sweep's current with or without nodesets, at the same
input, so the sweep's current is off at DC. At 100 °C each slicer's current is now
balanced at DC first (`bench/noise.tcl`, HOT BALANCE); in the CI run of commit a6aa9c3 the
residuals were below 0.1 mV, slow read 0.6218 mV rms, in 357 CPU s against about 404.
