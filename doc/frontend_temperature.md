# Front end over temperature

The rsil termination (+3100 ppm/K) lifts the level at the pad by 15% to 18% from 0 to
100 °C, depending on the resistor corner. The CTLE takes that back in its load, rppd beside
rhigh (−2300 ppm/K) in parallel, 91 Ω at 27 °C with 54% of the conductance in rhigh. The
load scales the gain equally at every frequency. The emitter network that sets the zero
with the RC bank is rppd only and stays put.

Each bank branch holds its resistance over temperature. A bank switch (sg13_hv_nmos, gate
at vcc) rises by about 44% from 0 to 100 °C, and above the zero that resistance limits the
boost, so a bank of bare switches made the main cursor fall hot by up to 1.3% more at the
top code than at code 1. Each switch therefore carries rhigh in series on both sides, about
twice its own resistance, and the branch stays within 1.4% between 0 and 100 °C at every
corner (54 Ω for the code0 branch at typical). What the HBTs and the rest of the slice lose
hot above the zero is then close to equal at every code, and the load's rhigh share is set
to take it back together with the termination's drift.

In parallel the two load resistors share the conductance, so the rhigh share rises where
its resistance falls. At the low-resistance corner (bcs) the rhigh share is 56% and the
load falls by 12.3% from 0 to 100 °C, and at wcs the share is 49% and the load falls by
10.9%. That follows the termination, whose rise reaches the pad most where the termination
is lowest. The failure note on the drift at the process corners has the figures behind the
choice, the loads that came before and the split of the drift by device group.

Because the tail current is V_BG over an rppd resistor, the collector drop follows the
load resistance. It is 0.40 V at 27 °C, and from the resistor values it falls by about 11%
from 0 to 100 °C.

## Benches

All three benches load the CTLE with its real next stage: three thr_adder, each with its
slicer_ff and its thr_dac on decoded lines at a code near a sub-eye centre (44, 128 and
212). The slicer clock rests with ckp 300 mV below ckn, so every master is transparent and
its data pair loads the adder as it does while sampling. Every operating point starts from
a `.nodeset` of 0 K on each npn13G2 thermal node with `.options noopiter`, as the slice
does, which converges at all four corners with self-heating on.

| Bench | What it prints |
|---|---|
| pad | return loss from 10 MHz to 8 GHz at the top code, CTLE input capacitance a side at 8 GHz |
| ctle | collector drop, DC gain, boost at 8 GHz for every code, compression at ±400 mV at the pad, the larger Vce and Vbc there, steered share of a tail at the outer level |
| drift | main cursor at the slicer input at 0 and 100 °C, its change at its own peak and at the 0 °C peak time, the larger of the two as drift_pct, and the changes of the first pre- and post-cursor |

The ctle bench takes the collector drop and the DC gain from one DC sweep and runs the
ac point of the top code on the same circuit. Codes 2, 1 and 0 each get a reset circuit.
It reads its large-signal figures at the end of 46 ns holds in two transients, one for
each sign, that step out from zero to the ±400 mV level and on to the outer level, because
at slow no operating point at those inputs converged (see the failure note on the
front-end benches with the slicers as load). The holds run on 200 ps steps, with a
breakpoint every 10 ps for 2 ns after each input step. At typical and slow the readings
agree with the former separate 20 ps transients to 3 µV and 0.0004 points of compression,
and the run costs about a third of the CPU time (see the results).

The drift bench sends one outer symbol (400 mV into a matched load) from the bench
transmitter through the channel model, at CTLE codes 1, 2 and 3, on the corner's process
and supplies. Each temperature has its own operating point from a reset circuit. A slicer
trained cold keeps its clock phase, so the hot pulse is also read at the 0 °C peak time,
and drift_pct keeps whichever change is larger, with its sign.

## Results

From the schematic, one `signoff sim signoff/islenta.toml BENCH --corner CORNER` run each
on this branch: drift at commit 652e91c, pad at c66a5b0 and ctle at dac8050.

| Figure | Limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| ctle_boost, top code (dB) | at least 6 | 8.86 | 8.17 | 8.42 | 9.10 |
| boost, codes 0, 1, 2 (dB) | | 1.42, 5.29, 7.50 | 1.49, 5.17, 7.06 | 1.20, 5.19, 7.24 | 1.47, 5.13, 7.51 |
| DC gain, pad to slicer input | | 0.687 | 0.651 | 0.744 | 0.664 |
| collector drop (V) | 0.4 | 0.401 | 0.375 | 0.419 | 0.397 |
| steered share at the outer level (%) | at most 40 | 32.0 | 38.0 | 33.9 | 27.4 |
| outer level at the pad, at the slicer input (mV) | | 373.7, 256.2 | 439.0, 285.1 | 381.1, 283.0 | 328.6, 218.0 |
| compression at ±400 mV at the pad (%) | | 0.16 | 0.21 | 0.15 | 0.13 |
| Vce at ±400 mV, larger side (V) | at most 1.6 | 1.410 | 1.384 | 1.434 | 1.420 |
| return_loss (dB) | at most −10 | −12.71 | −11.08 | −12.64 | −11.75 |
| CTLE input a side at 8 GHz (fF) | at most 30 | 24.8 | 27.3 | 26.5 | 21.6 |
| main cursor at 0 °C, 100 °C (mV) | | 293.5, 294.3 | 331.6, 330.1 | 331.6, 330.1 | 244.5, 246.2 |
| change at own peak, at the 0 °C peak time (%) | | +0.26, +0.19 | −0.47, −0.59 | −0.47, −0.59 | +0.69, +0.59 |
| gain_drift, drift_pct (%) | within ±1 | +0.26 | −0.59 | −0.59 | +0.69 |
| pre-cursor change (% of main) | | +0.13 | +0.60 | +0.60 | +0.10 |
| post-cursor change (% of main) | | +1.84 | +1.75 | +1.75 | +1.12 |

Every row is met at every corner. The drift bench sets its own temperatures, so slow and
slow_cold, which share process and supplies, give the same run. Code 2 alone also gives
more than 6 dB at every corner, and codes 0 and 1 give less. The input noise was not
measured on this design.

The drift row is benched at the top code, the CTLE register's reset value. At code 2 the
cancellation does not hold. The drift decks that signoff wrote for the runs above, run in
ngspice with code0 low, read drift_pct of +1.09% at typical, +0.34% at slow and +1.57% at
fast. The drift rises by 0.83 to 0.93 points from code 3 to code 2 at every corner, so a
part trained at code 2 would miss the row at typical and fast. At typical, codes 0 and 1
read +2.20% and +2.04%. The failure note on the drift at the process corners keeps this
open.

What is left of the drift is a change of shape. Hot, the HBTs are slower and their
emitter resistance higher, so the first post-cursor shrinks by 1 to 2% of the main cursor
and the peak comes 1 to 2 ps later.

## Planted fault

`tests/faults/ctle_bank_cap_open.patch` leaves out the wire from the emitter of Q1 to bank
capacitor C0A, so the code0 step adds almost nothing. Codes 1 and 3 change, codes 0 and 2
do not. Its effect on the pulse at the slicer input at typical (27 °C, one run each, on the
earlier series load and the drift bench's earlier start from ramped supplies; not run
again since):

| Code | Main cursor (mV) | First pre-cursor (mV) | First post-cursor (mV) | Second post-cursor (mV) |
|---|---|---|---|---|
| 1, intact | 201.4 | 2.1 | −1.5 | 3.4 |
| 1, with the fault | 159.9 | 4.1 | 28.3 | 11.4 |
| 3, intact | 270.1 | 3.0 | −39.9 | −20.8 |
| 3, with the fault | 239.5 | 2.2 | −24.6 | −8.2 |

At code 1 the fault takes 21% off the main cursor and leaves a first post-cursor of 14% of
the intact main cursor, because code 1 then boosts like code 0. Whether that closes the
phase window is for the model to show.
