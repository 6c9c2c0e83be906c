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
corner (54 Ω for the code0 branch at typical). What the rest of the slice loses hot above
the zero then differs by 0.6 to 0.7 points of main cursor between codes 1 and 3, and the
load's rhigh share is set above what the termination alone needs, to take back the part
that all codes share.

In parallel the two load resistors share the conductance, so the rhigh share rises where
its resistance falls. At the low-resistance corner (bcs) the rhigh share is 56% and the
load falls by 12.3% from 0 to 100 °C, and at wcs the share is 49% and the load falls by
10.9%. That follows the termination, whose rise reaches the pad most where the termination
is lowest. The failure note on the drift at the process corners has the figures behind the
choice, the loads that came before and the split of the drift by device group.

Because the tail current is V_BG over an rppd resistor, the collector drop follows the
load resistance. It is 0.40 V at 27 °C, and from the resistor values it falls by about 11.5%
from 0 to 100 °C at typical.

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

The ctle bench takes the collector drop and the DC gain from two DC sweeps that step out
from zero input to ±10 mV, and runs the ac point of the top code on the same circuit.
Codes 2, 1 and 0 each get a reset circuit. It reads its large-signal figures at the end of
a short transient for each input level, because at slow no operating point at those
inputs converged (see the failure note on the front-end benches with the slicers as load,
which also has the cheaper transients that were tried).

The drift bench sends one outer symbol (400 mV into a matched load) from the bench
transmitter through the channel model, at CTLE codes 1, 2 and 3, on the corner's process
and supplies. Each temperature has its own operating point from a reset circuit. A slicer
trained cold keeps its clock phase, so the hot pulse is also read at the 0 °C peak time,
and drift_pct keeps whichever change is larger, with its sign.

## Results

From the schematic. The ctle figures at typical and slow come from one
`signoff sim signoff/islenta.toml ctle --corner CORNER` run each on commit e592b6d, and at
fast from one on commit 6222e6c, whose large-signal levels came from 200 ps walks (same
circuit). The return loss comes from one pad run at slow on commit 883badb. The drift
figures at typical come from `signoff sim signoff/islenta.toml drift --corner typical` on
commit 90ee223. At slow and fast they come from the drift deck that signoff writes for
that corner, split into one ngspice run for each code and temperature, which reads the
main cursor at its own peak only. slow_cold was not run with the ctle and pad benches on
this design.

| Figure | Limit | typical | slow | fast |
|---|---|---|---|---|
| ctle_boost, top code (dB) | at least 6 | 8.51 | 8.20 | 8.61 |
| boost, codes 0, 1, 2 (dB) | | 3.48, 5.55, 7.61 | 3.66, 5.67, 7.44 | 3.38, 5.36, 7.59 |
| DC gain, pad to slicer input | | 0.688 | 0.649 | 0.662 |
| collector drop (V) | 0.4 | 0.402 | 0.374 | 0.396 |
| steered share at the outer level (%) | at most 40 | 32.0 | 38.1 | 27.5 |
| outer level at the pad, at the slicer input (mV) | | 373.6, 256.7 | 439.0, 284.1 | 328.6, 217.4 |
| compression at ±400 mV at the pad (%) | | 0.16 | 0.21 | 0.13 |
| Vce at ±400 mV, larger side (V) | at most 1.6 | 1.410 | 1.385 | 1.421 |
| return_loss (dB) | at most −10 | not run | −11.05 | not run |
| CTLE input a side at 8 GHz (fF) | at most 30 | not run | 27.3 | not run |

The ctle runs took 441 CPU s at typical and 581 CPU s at slow, on a fully loaded machine.

Drift of the main cursor from 0 to 100 °C:

| Code | typical | slow and slow_cold | fast |
|---|---|---|---|
| 1 | +0.85% | +0.74% | +0.74% |
| 2 | +0.49% | +0.33% | +0.43% |
| 3 | +0.21% | +0.04% | +0.16% |
| gain_drift, drift_pct (limit ±1%) | +0.85% | +0.74% | +0.74% |

The drift bench sets its own temperatures, so slow and slow_cold, which share process and
supplies, give the same run. At typical the first post-cursor changes by −1.00%, −0.51% and
−0.42% of the main cursor at codes 1, 2 and 3, the pre-cursor by less than 0.1%, and the
peak moves by less than 1 ps.

The bank change moves the response of each code a little. At typical, before (the same
benches on commit 6158e1e) and after:

| Code | main cursor at 0 °C, before (mV) | after (mV) | boost before (dB) | after (dB) |
|---|---|---|---|---|
| 0 | not read | not read | 1.42 | 3.48 |
| 1 | 211.1 | 214.1 | 5.29 | 5.55 |
| 2 | 255.2 | 257.0 | 7.50 | 7.61 |
| 3 | 293.5 | 280.9 | 8.86 | 8.51 |

Code 0 gains most, because with both switches off their capacitance is all the bank it
has, and the switches are three times wider. The top code gives up 4% of its main cursor
because C0 is smaller. The model and the lane have not been rerun on these figures.

## Planted fault

`tests/faults/ctle_bank_cap_open.patch` leaves out bank capacitor C1A with its wire to the
emitter of Q1, so the code1 step keeps only its other half, C1B. Code 2, which the model chooses at
typical and fast, uses that step alone. With the patch applied to commit 90ee223, the ctle
deck reads a boost of 5.04 dB at the top code at typical, against 8.51 dB intact (one
ngspice run of the deck's DC sweep and its first ac point; the lower codes were not read).
The top code then boosts less than the 6 dB of ctle_boost, so the ctle bench catches the
fault.

The model bench would not: training chooses the code with the widest phase window, and
with either step of the bank gone one code with a wide window is left. In the model runs
of the former bank, codes 1 and 2 each had a window of 0.34 to 0.49 UI at every corner,
against 0.2 UI for phase_window, and with C0A left out the model chose code 2 at typical
and slow_cold and met the row. With C1A left out we expect codes 1 and 3 to keep a window
near that of code 1, but the model was not run on this fault or on the new bank.
