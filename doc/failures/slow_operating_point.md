# No operating point at the slow corner

## Symptom

At the slow corner (ss, 2.375 V, 100 °C) the lane, headroom and noise benches found no
operating point. Direct Newton, gmin and source stepping and the transient operating point
all failed, every node ended as NaN, and the log showed "The temperature limiting function
received NaN" once. The same decks converged at the other three corners, and three of the
20 DAC mismatch samples failed the same way at slow.

## Cause

ngspice starts each VBIC junction at vt · ln(vt / (√2 · IS)), with vt at the device
temperature but IS at the model's tnom of 27 °C (read in the ngspice VBIC temperature
code). At 100 °C the npn13G2 saturation current is about 4000 times its 27 °C value, so the
start drives thousands of times the intended current and the self-heating network's first
solution is NaN. ngspice replaces only the first NaN of a run by zero, so once the direct
Newton pass has used that up, every stepping method fails too. A single diode-connected
npn13G2 at 10 µA shows it: direct Newton fails from about 65 °C up, and solves at 100 °C
with `selft=0`. No node floats: every partial deck converges with `selft=0`.

## Fix

Every operating point of the slice benches starts from `slice::start`:

- `.ic` on every latch output, because a `.nodeset` lets the latches settle at balance;
- `.nodeset` of 0 K on the thermal node of every npn13G2, so the first gmin step is solved
  with every device at the die temperature and self-heating enters from a converged point;
- `.options noopiter`, so the direct Newton pass whose NaN would use up the recovery is
  skipped.

`levels::thermal_nodesets` writes the same lines for decks not built from the slice
library. Self-heating stays on in every analysed circuit.

Operating points with this start, schematic netlists, one ngspice process each on a shared
machine (Newton iterations, CPU s):

| Deck | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| lane, sine clock resting at zero | 2250, 472 | 3353, 1034 | | |
| one slicer with the bias cell | 583, 2.0 | 922, 4.5 | 693, 2.7 | 602, 2.1 |
| clock path | 971, 1.2 | 968, 2.8 | 891, 1.8 | 954, 2.2 |

About 80% of the op's CPU is ngspice clearing a matrix row for every `.ic` and `.nodeset`
node at every iteration (sampled with perf on the headroom deck at typical and the noise
settling run at slow): about 0.08 CPU s an iteration for the 110 latch nodes, 0.3 CPU s for
the 718 thermal nodes, against 12 to 20 ms of device load.

## Attempts that did not hold

On the clock path at slow: a plain op fails from 80 °C up; a `.nodeset` of a converged
solution converges only by source stepping (12 to 21 CPU s); `noopiter` alone fails. On the
headroom deck (op only, shared machine):

| Start | Corner | Result |
|---|---|---|
| without the thermal nodesets | typical | 994 iterations, 98 CPU s (129 with them) |
| `.ic` on one output of each latch | typical | NaN, every stepping method failed |
| every npn13G2 `off`, direct Newton | typical, slow | failed, stopped in gmin stepping |
| present start with `itl2=200` | slow | still in the first gmin step after 18 CPU min |
| every outer node from the typical op as `.nodeset`, `off`, direct Newton | slow | failed with `itl1` 100 and 500 |
| the same with `noopiter gminsteps=0` | slow | still in the first source step after 6 CPU min |

The `off` flag starts a device's junctions at zero. It carries a direct Newton pass from the
nodesets of the circuit's own settled state at 100 °C (the noise bench's ac analyses use
it), but not from the plain start.

## The held benches at slow

On later netlists the same start stopped converging at slow for the headroom deck and the
noise settling run (4098 iterations and 2060 CPU s before every method had failed), while
the lane's deck, which differs at DC only in its codes, still converged. Both benches now
start above room temperature from the lane's DC circuit (clock and input at rest, the
lane's codes at slow, CTLE code 1) and reach their own codes, clock phase and input
levels inside the transient, with 5 ns for a DAC cell to turn over:

| Attempt at slow | Result | CPU s |
|---|---|---|
| own codes, clock and input at rest | stopped in true gmin stepping | about 750 |
| supply ramp from zero with `uic` | bias core still off after 4 ns | 90 |
| lane's operating point, 500 ps lead | converged, DAC cells still turning over when read | 488 op, 85 transient |
| lane's operating point, 5 ns lead (kept) | converged, every headroom row met | 568 op, 163 transient |

At slow_cold the lane's start failed dynamic gmin stepping for the headroom deck, where the
stopped clock converges in 351 to 586 CPU s, so both benches use it only above room
temperature. A start without an operating point cannot work: the bias core starts 0.6 to
1.2 µs after its supply ramp, about 300000 time points at 3 ps.
