# No operating point at the slow corner

## Symptom

At the slow corner (ss, 2.375 V, 100 °C) the lane, headroom and noise benches found no
operating point. Direct Newton, dynamic and true gmin stepping, source stepping and the
transient operating point all failed, and every node ended as NaN. The log showed "The
temperature limiting function received NaN" once. The same decks converged at typical,
slow_cold and fast, and slow differs from slow_cold only in temperature. Three of the 20
DAC mismatch samples failed the same way at slow.

## Cause

The cause lies in how ngspice starts the npn13G2 model with self-heating, not in the
benches. We found no floating node: every partial deck below converges with `selft=0`.

- A single diode-connected npn13G2 fed with 10 µA fails a direct Newton solve from about
  65 °C up, with the typical, wcs and bcs HBT parameters alike, and solves at 60 °C and
  below.
  With `selft=0` it solves at 100 °C. Its nodes are already NaN after the first iteration.
- ngspice starts each VBIC junction at the critical voltage vt · ln(vt / (√2 · IS)), with
  vt at the device temperature but IS at the model's tnom of 27 °C (we read this in the
  ngspice VBIC temperature code). At 100 °C the npn13G2 saturation current is about 4000
  times its 27 °C value, so that start drives thousands of times the current it is meant
  to, and the self-heating network's first solution is NaN.
- ngspice replaces only the first NaN of a run by zero. The flag that prints the message
  once also ends the recovery, so later NaNs pass through and the whole solution stays NaN.
  At 100 °C the direct Newton solve uses up that recovery, and in our runs every stepping
  method then failed as well.
- A single npn13G2 held off (base-emitter at or below 0 V) also gives a NaN in the direct
  Newton pass, at 27 °C as at 100 °C. This fits the message seen at typical, slow_cold and
  fast, where gmin stepping then converges.

The clock path (bias, clk_rx, both div2, ck4_drv) shows the whole pattern in a few
seconds, so most variants were tried there first. All runs hold the latches with `.ic`.

| Variant, clock path at slow | Result |
|---|---|
| plain transient operating point | fails, NaN everywhere |
| plain, at 40 to 70 °C on the slow models | converges |
| plain, at 80 and 90 °C | fails |
| `.nodeset` of the converged solution (own corner or typical) | direct Newton NaN, gmin fails, source stepping converges in 12 to 21 CPU s |
| `noopiter` | fails |
| `gminsteps=0` with the solution as `.nodeset` | source stepping converges |
| `.nodeset` of 0 K on every thermal node | converges by dynamic gmin stepping |
| the same with `noopiter`, at all four corners | converges, 891 to 971 iterations |
| thermal `.nodeset` on the bias cell's 80 devices only | fails |
| thermal `.nodeset` with source stepping only | fails at slow |
| `gminfactor` 2, 3 or 5 with the thermal `.nodeset` | converges, no fewer iterations |
| `.nodeset` in place of the latch `.ic` | converges with every latch at balance |

On the whole slice at slow, the two-pass start that the clock path pointed to did not
hold. An operating point with `selft=0` converges (2036 iterations), but with its node
voltages as `.nodeset` the run with self-heating failed direct Newton and dynamic gmin
stepping, and with gmin stepping skipped, source stepping failed.

## Fix

Every operating point of the slice benches starts from `slice::start` in the bench
library:

- `.ic` on every latch output, as before, because a `.nodeset` lets the latches settle
  at balance.
- `.nodeset` of 0 K on the thermal node of every npn13G2, found from the netlist and the
  SPICE levels.
- `.options noopiter`, so the direct Newton pass, whose NaN would use up the recovery,
  is skipped.

ngspice holds a `.nodeset` until the first solution of a stepping run converges, so the
first gmin step is solved with every device at the die temperature, as with `selft=0`.
Self-heating then enters from a converged point and gmin stepping completes. For decks
that are not built from the slice library, `levels::thermal_nodesets` writes the same
`.nodeset` lines for every npn13G2 in a deck.

Operating points with this start, schematic netlists, each in one ngspice process on a
shared machine (other jobs ran beside them, so CPU times of identical runs differ by up
to a factor of 2). Each cell gives the Newton iterations and CPU seconds of the op.

| Deck | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| lane (whole slice, sine clock resting at zero) | 2250, 472 | 3353, 1034 | | |
| headroom (whole slice, clock stopped) | 402 for the whole run | 1164 for the whole run | 3403, 684 | 718 |
| noise, settling transient (whole slice) | 1258, 241 | | | |
| one slicer with the bias cell | 583, 2.0 | 922, 4.5 | 693, 2.7 | 602, 2.1 |
| clock path | 971, 1.2 | 968, 2.8 | 891, 1.8 | 954, 2.2 |

The headroom figures are the first at slow and slow_cold (vce, vbc and lv, in V):
1.4322, 0.2698 and 1.2001 at typical, 1.3568, 0.2809 and 1.2251 at slow, 1.5006,
0.2543 and 1.1401 at slow_cold, 1.4741, 0.2830 and 1.2600 at fast.

Self-heating stays on in every analysed circuit. Each op is costly because ngspice applies
every `.ic` and `.nodeset` by clearing its matrix row node by node over all 14283
equations, at every iteration of a transient operating point for `.ic` and until the first
step converges for `.nodeset`. On the slicer deck (2692 equations) each extra `.ic` cost
73 µs an iteration. Scaled to the slice, that is about 40 ms an iteration for its 102
latch nodes against 12 to 15 ms of device load, 0.3 CPU s an iteration for the 718
thermal nodes and 1.3 CPU s an iteration for a `.nodeset` of all 3400 outer nodes.

The noise bench's ac and noise analyses need plain operating points. They start from the
settled node voltages as `.nodeset` with a direct Newton pass, which needs every npn13G2
flagged `off` at slow, as the note on the noise bench's operating points records.

## Devices flagged off

The VBIC instance flag `off` makes ngspice start the device's junctions at zero instead of
at the critical voltage. A diode-connected npn13G2 fed with 10 µA at the slow corner took
247 iterations with the NaN message and dynamic gmin stepping from the plain start, and 10
iterations of direct Newton with `alter q.NAME off = 1`. The flag acts only in the first
Newton iterations, so it moves the start and not the solution. From the nodesets of an
own settled slice it carried a direct Newton pass to convergence at 100 °C (on an
earlier netlist of the slice), which is how the noise bench uses it. From the plain start it does not help: the slice then failed
direct Newton and gmin stepping at typical and at slow (table below).

## Cost of the start

We sampled the operating points of the headroom deck at typical and of the noise bench's
settling run at slow with perf while they ran. About 80% of their CPU time is spent in
ngspice's row clearing for `.ic` and `.nodeset`, which searches every column of the matrix
for each held node, and device load is about 20 ms an iteration. At typical the 110 latch
nodes held by `.ic` cost about 0.08 CPU s an iteration over about 1000 iterations. At slow
the samples show the nodeset loop through the whole operating point, so its first gmin
step stayed in ngspice's initial modes, where the nodesets apply, and each of about 2000
iterations cost about 0.5 CPU s. We did not find which device keeps that step from converging.

Variants of the start on the headroom deck (operating point only), each in one ngspice
process on a machine shared with other runs, so CPU times are rough. "Stopped" means we
ended the run after the time given, without a result.

| Start | Corner | Result |
|---|---|---|
| present start | typical | converges, 996 iterations, 129 CPU s |
| present start without the thermal nodesets | typical | converges, 994 iterations, 98 CPU s |
| `.ic` on one output of each latch, no thermal nodesets | typical | NaN, then every stepping method and the transient operating point failed |
| every npn13G2 `off`, direct Newton, no thermal nodesets | typical | direct Newton failed, stopped in gmin stepping |
| the same | slow | direct Newton and dynamic gmin stepping failed, stopped in true gmin stepping |
| present start with every npn13G2 `off` | slow | dynamic gmin stepping failed, stopped |
| present start with `itl2=200` | slow | still in the first gmin step after 18 CPU min, stopped |
| every outer node from the typical operating point as `.nodeset`, latch `.ic`, `off`, direct Newton | slow | failed with `itl1` at 100 and at 500 |
| the same without `off`, `noopiter gminsteps=0` | slow | still in the first source step after 6 CPU min, stopped |
| present start with every other outer node from the typical operating point | slow | still in the first gmin step after 3 CPU min, stopped |
| `dc temp 27 100` from the typical nodesets with `off` | typical models | first point still in its nodeset iterations after 2 CPU min, stopped |

So the transient benches keep the present start at every corner, and its cost at slow
stands. On the present netlist that start no longer converges at slow the way the table
above records. Dynamic gmin stepping failed there for the noise bench's settling run with
the clock held low (every later method failed too, after 4098 iterations and 2060 CPU s),
for the same run with the clock stopped high, and for the headroom deck. We stopped the
last two in true gmin stepping after 28 and 15 CPU minutes. The lane's operating point,
with the same start, still converged at slow (1113 CPU s in the CI run at 5cc37c2).

## The lane's operating point for the held benches

The lane's deck and the held benches differ at DC only in the DAC codes and the CTLE
code, because the couplings block the clock and the transmitter. The lane rests with its
clock and input at zero, the lane's trained codes at slow (59, 127 and 193) and CTLE code
1. The headroom and noise benches now start from exactly that DC circuit and reach their
own codes, clock phase and input levels inside the transient. Every line that differs is
fed from a source that ramps over 50 ps at the start (`slice::circuit` with a start), and
the DAC cells are given 5 ns to turn over before anything is read.

We tried the following starts in this order at slow, on the present schematic netlists,
each in one ngspice process on a machine shared with up to seven other runs. CPU times
are those of ngspice.

| Attempt | Deck | Result | CPU s |
|---|---|---|---|
| 1 | headroom, clock and input at rest, codes 0, 128, 255 and CTLE code 3 | dynamic gmin stepping failed, stopped in true gmin stepping | about 750 |
| 1 | noise settling run, the same with codes 44, 128, 212 | still in dynamic gmin stepping, stopped | 580 |
| 2 | headroom, supply ramp from zero over 1 ns with `uic`, no operating point, 4 ns at 3 ps steps | ran through, but the bias core had not started (tail line 0.155 V, PMOS gate line 2.31 V) | 90 |
| 3 | headroom, lane's operating point, codes moved in a 500 ps lead | converged by dynamic gmin stepping, but the DAC cells were still turning over when read | 488 op, 85 transient |
| 3 | noise settling run, lane's operating point, 1 ns | converged, 2084 iterations | 578 op, 28 transient |
| 4 | headroom, lane's operating point, 5 ns lead | converged, every row met | 568 op, 163 transient |
| 4 | noise settling run, lane's operating point, 5 ns | converged, 2084 iterations | 686 op, 109 transient |

Attempt 4 at the other corners, with `signoff sim`, converged at typical (headroom 316 CPU
s of operating point, noise settling run 214) and fast (headroom 388), within 3 mV of the
stopped clock's headroom figures and 0.3% of its noise. At slow_cold its headroom
operating point failed dynamic gmin stepping, and we stopped it in true gmin stepping
after about 790 CPU s, where the stopped clock converges in 351 to 586. Both benches
therefore use the lane's start only above room temperature.

A start without an operating point (attempt 2) cannot work on this slice with 3 ps time
steps. The bias core starts 0.6 to 1.2 µs after its supply ramp ends (note on the bias
start-up), which would take about 300000 time points, and the 100 nF couplings keep the
pads near 0 V after any short ramp, as the note on the model's ac operating point
records. It would need the bias cell's node voltages at the corner as initial
conditions, from an operating point of its own.

The lane's own operating point is the one these benches now share, so the new start
does not make the lane's cheaper. At slow it cost 490 to 780 CPU s in our runs on a shared
machine, most of it in the row clearing described above.
