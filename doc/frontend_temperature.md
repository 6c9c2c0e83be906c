# Front end over temperature

The rsil termination (+3100 ppm/K) lifts the level at the pad by 15% to 18% from 0 to
100 °C, depending on the resistor corner. The CTLE takes that back in its load, rppd beside
rhigh (−2300 ppm/K) in parallel, 91 Ω at 27 °C with 47% of the conductance in rhigh. The
load scales the gain equally at every frequency. The emitter network that sets the zero
with the RC bank is rppd only and stays put.

In parallel the two resistors share the conductance, so the rhigh share rises where its
resistance falls. At the low-resistance corner (bcs) the rhigh share is 51% and the load
falls by 10.9% from 0 to 100 °C, and at wcs the share is 44% and the load falls by 9.3%.
That follows the termination, whose rise reaches the pad most where the termination is
lowest. The failure note on the drift at the process corners has the figures behind the
choice and the series load that came before.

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

The ctle bench reads its large-signal figures at the end of a short transient for each
input level, because at slow no operating point at those inputs converged (see the
failure note on the front-end benches with the slicers as load).

The drift bench sends one outer symbol (400 mV into a matched load) from the bench
transmitter through the channel model, at the top code, on the corner's process and
supplies. Each temperature has its own operating point from a reset circuit. A slicer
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

A third attempt, wider bank switches with rhigh in series to hold each branch's resistance,
met the drift row at every corner on the drift bench, but the slice's operating points no
longer converged with it, so the bank above is still the one in the schematic (failure note
on the drift at the corners).

## Planted fault

`tests/faults/ctle_bank_cap_open.patch` leaves out bank capacitor C1A with its wire to the
emitter of Q1, so the code1 step keeps only its other half, C1B. Code 2, which the model
chooses at typical and fast, uses that step alone, and the top code loses a third of its
bank. One ctle bench run at typical with the patch, outside CI, read a boost of 5.34 dB at
the top code against 8.86 dB intact, so ctle_boost (at least 6 dB) catches it. In the CI
run at commit 5cc37c2 the faulted ctle bench was still in its transient operating point
at slow at the 30-minute time-out, so signoff did not count the fault as caught. With the
bench's present start (failure note on the front-end benches' operating points), the
faulted bench reaches its operating points at every corner. `signoff sim
signoff/islenta.toml ctle` on a patched copy of commit 6c3c0bd (schematic) read:

| Corner | Top-code boost, C1A left out (dB) | CPU s |
|---|---|---|
| typical | 5.338 | 344 |
| slow | 5.204 | 346 |
| slow_cold | 5.217 | 390 |
| fast | 5.195 | 386 |

The model bench would not catch it by phase_window: training chooses the code with the widest
phase window, and with either step of the bank gone one code with a wide window is left.
In the model runs of the CI run at commit 7e3862b, codes 1 and 2 each had a window of 0.34
to 0.49 UI at every corner, against 0.2 UI for phase_window, and with C0A left out (run
outside CI at commit da10264) the model chose code 2 at typical and slow_cold and met the
row.
