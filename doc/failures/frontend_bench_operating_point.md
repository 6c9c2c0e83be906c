# Front-end benches with the slicers as load

## Symptom

Once the pad, ctle and drift benches carried the real next stage (three thr_adder with
their thr_dac and slicer_ff), their operating points stopped converging. In the ctle bench
every op after the first (after `alter`, or the first point of a DC sweep) failed through
gmin and source stepping, and one run reached the 30-minute time-out. With the channel in
the circuit the op at 0 °C on the typical process fell into a false state with ctap at
1.01 V, and at 100 °C no op was found at all.

## Cause

- ngspice 45 starts a later op from the state that the one before it left, and gmin
  stepping fails from there. An op from a reset circuit converges as the first one did.
- Gmin stepping adds a conductance on every node, including the state nodes of the
  channel's vector fit, whose controlled sources have gains near 1e9.
- At 100 °C ngspice starts each npn13G2 junction at a critical voltage taken from the
  27 °C saturation current (note on the slow corner's operating point).

## Fix

- Every op starts as the slice's does: a `.nodeset` of 0 K on every npn13G2 thermal node,
  `.options noopiter` and a `.nodeset` on the slave outputs. Every analysis of the ctle
  bench starts from a reset circuit, with its inputs set by `alterparam`.
- The large-signal figures come from one short transient for each input level (100 ps
  step, 46 ns of hold, steps held to 20 ps), because at slow the ops at ±400 mV failed in
  every stepping method. At typical and slow they agreed with DC sweeps to 0.1 mV in Vce
  and Vbc and 0.001 points in compression.
- The drift bench runs one op for each temperature and sends its pulse 100 ps into the
  transient, with steps held to 1 ps. A start from supplies ramped over 100 ns had not
  settled at slow (main cursor 198.1 mV against 327.2 mV from an op).
- Above 27 °C the ctle bench first solves its circuit at 27 °C, copies every net into a
  `.nodeset` (`bench/parts/ctle_start.sp`, written by `make ctle-start`), and solves the
  corner's ops from there with every npn13G2 flagged `off` and source stepping alone.
  At 27 °C and below the plain start is kept, because source stepping from the nodesets
  failed at typical and the transient op that took over read a DC gain of 0.6787 instead
  of 0.6867.

This settled start was first needed by the bank fault (C1A left out) at slow, whose plain
start failed every stepping method and stopped in the transient op after 3.5 CPU minutes;
from the settled start its op took 586 iterations and 6.6 CPU s. It stays for the intact
bench, because at the crossing of fast transistors, bcs passives, 100 °C and low supplies
the op of code 0 failed every stepping method from the plain start and converged from the
settled start (note on crossed corners). With the slicers in place the plain start at
100 °C converges or fails on the order of the matrix alone.

## The pivot option, removed

For the same fault at typical the bench held every pivot to a tenth of its column
(`.options pivrel=0.1`): the faulted op then took 675 iterations and 5.5 CPU s by dynamic
gmin stepping. That pivot order lost the crossing of fast transistors on wcs passives,
0 °C and high supplies, where the bench ran into its 30-minute time-out with 17 failed
stepping runs, while the deck without the option converged and read 10.22 dB. The option
served only the faulted deck, so it is gone. The planted CTLE fault now moves a model row
(both bank capacitors of the side of Q1 left out), and the ctle bench runs only the
intact circuit.

## Runs without the pivot option

`signoff sim` of the ctle bench on the present bank (wider switches with rhigh in
series), working tree of branch frontend, schematic, intact, on a machine shared with
other runs:

| Corner | Top-code boost (dB) | Ops | CPU s |
|---|---|---|---|
| slow | 8.198 | every one converged, no stepping method failed | 606 |
| typical | 8.508 | every one converged, no stepping method failed | 577 |
| fast | 8.607 | every one converged, no stepping method failed | 512 |
| fast transistors on wcs passives, 0 °C, high supplies | 9.525 | every one converged, no stepping method failed | 675 |

slow_cold was not rerun on this bench for lack of time, nor was crossing a, the one hot
crossing that the settled start was kept for.
