# Model block runs find no AC operating point at the slow corner

## Symptom

The transfer and noise runs of the model (front end with its three slicers, the slicer
clock held so the masters track) found no operating point at slow. With a `.nodeset` of
0 K on every thermal node and on each slave latch, dynamic and true gmin stepping and
source stepping all failed and the transient operating point ran for more than 9 CPU
minutes. With the trim switch closed the same happened even from good nodesets.

## Cause

At 100 °C ngspice's starting point for the npn13G2 junctions drives the self-heating
network of the bias cell's diode-connected banks to NaN (the message "temperature
limiting function received NaN"). From there Newton does not recover while the slave
latches, which are bistable, sit in the circuit. We tried and dropped:

- nodesets from a supply-ramp transient with `uic`: through the 100 nF board capacitors
  the pads are still near 0 V after the ramp, so the nodesets are far from the
  operating point and source stepping fails at typical and, with the trim switch
  closed, at slow
- the same ramp with 1 pF or 100 pF board capacitors: the transient stops on
  "timestep too small" in a slicer_ff 25 ns after the ramp
- ngspice's own transient operating point (`optran`), with and without its supply ramp:
  it stops on the same NaN at its first step

## Fix

At 100 °C each AC and noise run first solves the same circuit at typical process,
temperature and supplies (the plain start converges there) and gives those node
voltages, thermal nodes included, as `.nodeset` lines to the corner's run, which goes
straight to source stepping (`.options noopiter gminsteps=0`). Each CTLE code is a run
of its own, because source stepping from the nodesets of another code failed. At slow
each code takes about 50 CPU s this way. At fast the same source stepping failed and
ngspice's transient operating point took over at about 3 CPU minutes a code, so up to
room temperature the runs keep the plain start.

With the trim switch closed, the first CTLE load still converged this way at slow only
without the flip-flops, and with the parallel load of the temperature fix only from the
typical nodesets, with the flip-flops in place (about 45 CPU s). Every transfer run now
keeps the flip-flops as the summers' load.

## Typical process at 100 °C

For the drift lanes the model bench ran at the typical process and 100 °C (a corner of
`bench/drift_lane.toml`, commit a32069b). The transfer run of CTLE code 0 failed there
with "Transient op failed, timestep too small", on the typical nodesets that carry the
slow corner. Its deck without `gminsteps=0`, and without `noopiter` as well, failed
dynamic and true gmin and source stepping and was still in the transient operating point
after 10 CPU minutes. So there is no corner file at 100 °C on the typical process, and the
drift lanes have not run.

## Attempts at the typical process and 100 °C

We took the deck of CTLE code 0 that the fit at typical_hot wrote at commit a32069b and
ran its op alone, one ngspice process each on a shared machine (CPU is ngspice's
analysis time):

| Start | Result |
|---|---|
| typical nodesets and source stepping alone, as written, with `pivrel=0.1` | source stepping failed, stopped in the transient operating point |
| the same with every npn13G2 flagged `off` | the same |
| typical nodesets, every npn13G2 `off`, direct Newton first, `pivrel=0.1` | direct Newton and dynamic and true gmin stepping failed, stopped in source stepping |
| typical nodesets, a first op at 64 °C (`option temp=64`), `pivrel=0.1` | source stepping failed at 64 °C already, stopped in the transient operating point |
| typical nodesets without the 11 nets that sources hold (supplies, code and clock sources) | source stepping failed, stopped in the transient operating point |
| the same, every npn13G2 `off`, dynamic gmin stepping, `pivrel=0.1` | dynamic and true gmin and source stepping failed |
| plain start (thermal nodesets of 0 K, slave nodesets, `noopiter`) | dynamic gmin stepping failed, stopped in true gmin stepping |
| plain start with `pivrel=0.1` | dynamic gmin stepping, 874 iterations, 9.9 s |

Sparse 1.3 takes a pivot once it reaches a thousandth of the largest entry of its column,
and `pivrel=0.1` asks for a tenth. The ctle bench met the same with the CTLE bank fault at
typical (note on the front-end benches' operating points). So on any process but the slow
one, the AC and noise runs at 100 °C now take the plain start with `pivrel=0.1`, and the
slow corner keeps the typical nodesets, whose runs converged there. Up to room temperature
nothing changed.

With this start, `make drift-corners` on commit 773206f ran both fits to the end, each in
about 6.5 minutes of one ngspice process at a time (383 CPU s at typical_hot). Every ac
run at typical_hot converged by dynamic gmin stepping. The model (schematic) chose CTLE
code 2 at both ends, with a phase window of 0.443 UI at typical_cold and 0.421 UI at
typical_hot, and threshold errors of 2.77% and 3.41%. The corner files
`model/corners/typical_cold.json` and `typical_hot.json` come from that run.
`signoff sim signoff/islenta.toml model --corner typical` on the same commit printed the
same 44 figures as the CI run at commit 5cc37c2.
With both files in `model/corners`, the logic bench (`signoff sim signoff/islenta.toml
logic`) trains on them too, and every case passed, codes 53, 126 and 199 at typical_cold
and 50, 126 and 201 at typical_hot.

The two drift lanes then ran on commit 5a5ea64, each target of `make drift-lane` as its
own `signoff sim` (transistors, schematic, 260 symbols compared in each, so no error rate
below about 1e-2 is shown):

| Lane | Symbol errors | Sub-eye (mV) | Worst centring | CPU s (op, transient) |
|---|---|---|---|---|
| trained at typical_cold, run at typical_hot | 0 | 115.8 | 3.6% | 456, 880 |
| trained at typical_hot, run at typical_cold | 0 | 114.8 | −4.2% | 328, 1005 |
