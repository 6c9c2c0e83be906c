# ck4 stops at the slow corner

## Symptom

The first lane run at the slow corner (schematic netlists, 40 vernier and 284 PRBS
symbols, clock delay 59.9 ps) captured nothing. ck4 fell twice, at 0.63 and 0.84 ns,
and then stayed within 25 mV of ground for the remaining 20 ns. In the same run the
second divider's output c4f toggled at 4 GHz with ±0.2 V, the slicer clock at 16 GHz
with ±0.24 V, and the output lines out0 to out11 kept changing. At typical ck4 falls on
every cycle, 61.0 to 61.2% into the line bit.

The clock-path testbench (`tclsh bench/clock_path.tcl --corner slow`) shows the same
failure in 8 ns: ck4 never falls after the first 2 ns of start-up.

## Cause

The bias loop is not at fault. In the clock-path run at slow it held vb at 0.577 V and cs
within 20 mV of vm from start to end, and gp and gn swung from 0.33 to 0.92 V around the
trip point on every cycle. The first inverter (z1) still swung from rail to rail.

The inverter chain after it narrowed one phase at every stage until the pulse vanished.
Over the last nanoseconds of that run z2 swung from 0.18 to 1.13 V, z3 reached only
0.82 V, z4 did not fall below 0.66 V and ck4 stayed low. A run of ck4_drv alone, driven by
a 4 GHz trapezoid with 25 ps edges, gave the same picture. At slow the time that z1, z2,
z3 and z4 spent above vdd/2 was 46, 57, 35 and 77% of the period. At slow_cold the same
chain drifted the other way (50, 47, 54 and 44%, ck4 59%) and still toggled.

Two things add up at slow (ss, 100 C, 1.14 V):

- The gain pair's 2.5 kOhm loads with the cmim capacitors on cp and cn took about
  100 ps for a swing, so gn crossed the trip point slowly and z1 started 4 points off balance.
- Every inverter edge took 45 to 60 ps from 20 to 80%, close to the 125 ps half
  period, so no stage settled at the rail before the next edge. An unsettled stage passes
  on a larger duty error than it receives.

The balance between the PMOS and NMOS moves with temperature, so the error grows in one
direction at 100 C and in the other at 0 C. In runs of ck4_drv alone, a stronger NMOS in the
taper made slow toggle and stopped slow_cold, and doubling the stages after z1 loaded z1
and made slow worse.

## Fix

We changed ck4_drv in three places and kept its common-mode loop and first inverter as
they were:

- The gain pair runs at 600 uA with 1.25 kOhm loads (M3 six units, R4 and R5 at twice
  the width) and R3 halved to 250 Ohm. The swing and the DC levels stay as before, and
  cp and cn settle within a half period at slow.
- The taper after z1 is a third wider (M15 to M22), so the last stage drives the 183 fF
  of ck4 at an estimated fan-out of 2.4 instead of 3.3.
- The gp side gets its own second stage (M25, M26, output y2), and a cross-coupled pair
  at a quarter of the stage drive (M27 to M30) holds z2 and y2 in antiphase. Its strength
  matters. A second pair on z1 and zd, at about a third of the first stage, latched the chain
  at slow and slow_cold, because the first stage is driven by only ±0.3 V.

The bipolar operating points barely move. The headroom bench (`signoff sim
signoff/islenta.toml headroom`, schematic netlists) gives the following after the change:

| Corner | vce max (V) | vbc max (V) | sg13_lv max (V) |
|---|---|---|---|
| slow | 1.359 (ck4_drv Q5) | 0.281 (ck4_drv Q4) | 1.225 |
| fast | 1.495 (ck4_drv Q3) | 0.283 (first div2) | 1.26 |

The rows allow 1.6, 0.3 and 1.32 V. ck4_drv's gain pair sets the largest forward
base-collector voltage at slow. Its DC levels did not change (Q3 at 0.28 V in the
clock-path runs at slow before and after).
The gain pair draws 300 uA more from vcc.

## Runs

Clock-path testbench, schematic netlists, 8 ns with the first 2 ns not judged (24 ck4
cycles). Every line alternates every cycle, so a lost ck4 cycle also shows as a repeated
bit.

| Corner | ck4 falls | Repeated bits | ck4 period (ps) | ck4 fall in the line bit | ck4 low / high (V) |
|---|---|---|---|---|---|
| typical, before | 24 | 0 | 249.9 to 250.2 | 60.8 to 61.1% | |
| slow, before | 0 | | | | |
| typical | 24 | 0 | 249.9 to 250.1 | 53.9 to 54.0% | -0.04 / 1.25 |
| slow | 24 | 0 | 249.8 to 250.2 | 58.4 to 58.9% | -0.03 / 1.11 |
| slow_cold | 24 | 0 | 249.2 to 250.4 | 61.1 to 62.9% | -0.03 / 1.18 |
| fast | 24 | 0 | 250.0 to 250.1 | 47.1 to 47.2% | -0.03 / 1.31 |

The ck4 edge now lands 7 points earlier at typical, because the faster chain takes
about 20 ps less. It stays between 47 and 63% at every corner.

Lane, `signoff sim signoff/islenta.toml lane` at each corner, schematic netlists, 40
vernier and 284 PRBS symbols, the codes and clock delay of the bench's inputs file:

| Figure | typical | slow |
|---|---|---|
| symbols compared | 260 | 260 |
| symbol errors | 0 | 0 |
| smallest sub-eye (mV) | 125.4 | 143.5 |
| latency (UI) | 7.838 | 8.68 |
| ck4 fall in the line bit | 53.98 to 54.05% | 57.14 to 57.46% |
| energy (pJ/b) | 10.91 | 9.09 |
| CPU s a bit of transient | 1.117 | 1.055 |
| operating point, CPU s | 352 | 908 |

At typical the errors, the sub-eye and the latency are those of the lane before the
change, to the last printed digit. The energy
row (8 pJ/b, stretch) was missed before and is still missed. At slow the lower and upper
thresholds sit 14% and 11% of their sub-eye off centre, since the codes of the inputs
file were set at typical. A run this short proves no low error rate.
