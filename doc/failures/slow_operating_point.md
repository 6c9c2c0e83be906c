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

- A single diode-connected npn13G2 fed with 10 µA fails a direct Newton solve from 66 °C
  up, with the typical, wcs and bcs HBT parameters alike, and solves at 60 °C and below.
  With `selft=0` it solves at 100 °C. Its nodes are already NaN after the first iteration.
- ngspice starts each VBIC junction at the critical voltage vt · ln(vt / (√2 · IS)), with
  vt at the device temperature but IS at the model's tnom of 27 °C (we read this in the
  ngspice VBIC temperature code). At 100 °C the npn13G2 saturation current is about 4000
  times its 27 °C value, so that start drives thousands of times the current it is meant
  to, and the self-heating network's first solution is NaN.
- ngspice replaces only the first NaN of a run by zero. The flag that prints the message
  once also ends the recovery, so later NaNs pass through and the whole solution stays NaN.
  At 100 °C the direct Newton solve uses up that recovery, and each stepping method then
  starts from the same junction voltages and fails.
- Off devices (base-emitter at or below 0 V) also give a NaN in the direct Newton pass,
  at every temperature. That is the message seen at typical, slow_cold and fast, where
  gmin stepping then converges.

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
hold. An operating point with `selft=0` converges (2036 iterations), but its node
voltages given as `.nodeset` to the run with self-heating failed direct Newton and gmin
stepping, and source stepping then failed too.

## Fix

Every operating point of the slice benches starts from `slice::start` in the bench
library:

- `.ic` on every latch output, as before, because a `.nodeset` lets the latches settle
  at balance;
- `.nodeset` of 0 K on the thermal node of every npn13G2, found from the netlist and the
  SPICE levels;
- `.options noopiter`, so the direct Newton pass, whose NaN would use up the recovery,
  is skipped.

ngspice holds a `.nodeset` until the first solution of a stepping run converges, so the
first gmin step is solved with every device at the die temperature, as with `selft=0`.
Self-heating then enters from a converged point and gmin stepping completes. For decks
that are not built from the slice library, `levels::thermal_nodesets` writes the same
`.nodeset` lines for every npn13G2 in a deck.

Operating points with this start, schematic netlists, each in one ngspice process on a
shared machine (other jobs ran beside them, so CPU times vary by up to a factor of 2):

| Deck | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| headroom (whole slice, clock stopped), CPU s of the whole run | 402 | 1164 | | |
| lane (whole slice), op iterations / CPU s | 2250 / 406 to 791 | | | |
| clock path, iterations / CPU s | 971 / 1.2 | 968 / 2.8 | 891 / 1.8 | 954 / 2.2 |
| one slicer with the bias cell, iterations / CPU s | | | | |

Switching self-heating off is not used in any analysed circuit. Each op is costly because
ngspice applies every `.ic` and `.nodeset` by clearing its row node by node over all 14283
equations, at every iteration of a transient operating point for `.ic` and until the first
step converges for `.nodeset`. A full `.nodeset` of all 3400 outer nodes therefore costs
about 2 CPU s an iteration.
