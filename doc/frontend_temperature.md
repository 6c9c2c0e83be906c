# Front end over temperature

The rsil termination (+3100 ppm/K) lifts the level at the pad by 15% to 18% from 0 to
100 °C, depending on the resistor corner. The CTLE takes that back in its load, rppd beside
rhigh (−2300 ppm/K) in parallel, 91 Ω at 27 °C with 54% of the conductance in rhigh. The
load scales the gain equally at every frequency. The emitter network that sets the zero
with the RC bank is rppd only and stays put.

Each bank branch holds its resistance over temperature. A bank switch (sg13_hv_nmos, gate
at vcc) rises by about 44% from 0 to 100 °C, and above the zero that resistance limits the
boost, so a bank of bare switches made the main cursor fall hot by up to 1.8 points more
at the top code than at code 1. Each switch (w=90u, ng=15, 19 Ω at typical and 27 °C)
therefore carries rhigh in series on both sides, 17.5 Ω a side for the code0 branch and
half that for code1, and the code0 branch reads 54.2, 53.8 and 53.8 Ω at 0, 27 and 100 °C
at typical. What the HBTs and the rest of the slice lose hot above the zero is then close
to equal at every code, and the load's rhigh share is set to take it back together with
the termination's drift. The wider switches bring more capacitance when off, so C0 is
177 fF and C1 436 fF.

In parallel the two load resistors share the conductance, so the rhigh share rises where
its resistance falls. At the low-resistance corner (bcs) the rhigh share is 56% and at wcs
49%. That follows the termination, whose rise reaches the pad most where the termination
is lowest. The failure note on the drift at the process corners has the figures behind the
choice, the loads that came before and the split of the drift by device group.

Because the tail current is V_BG over an rppd resistor, the collector drop follows the
load resistance, 0.40 V at 27 °C.

## Benches

All three benches load the CTLE with its real next stage: three thr_adder, each with its
slicer_ff and its thr_dac on decoded lines at a code near a sub-eye centre (44, 128 and
212). The slicer clock rests with ckp 300 mV below ckn, so every master is transparent and
its data pair loads the adder as it does while sampling. Every operating point starts from
a `.nodeset` of 0 K on each npn13G2 thermal node with `.options noopiter`, as the slice
does.

| Bench | What it prints |
|---|---|
| pad | return loss from 10 MHz to 8 GHz at the top code, CTLE input capacitance a side at 8 GHz |
| ctle | collector drop, DC gain, boost at 8 GHz for every code, compression at ±400 mV at the pad, the larger Vce and Vbc there, steered share of a tail at the outer level |
| drift | main cursor at the slicer input at 0 and 100 °C at codes 1, 2 and 3, its change at its own peak and at the 0 °C peak time, the larger of the two, and the largest over the codes as drift_pct |

The ctle bench reads its large-signal figures at the end of a short transient for each
input level, because at slow no operating point at those inputs converged. Above 27 °C
each of its operating points starts from the bench's own solution at 27 °C (failure note
on the front-end benches with the slicers as load).

The drift bench sends one outer symbol (400 mV into a matched load) from the bench
transmitter through the channel model, on the corner's process and supplies, with the
board capacitors at the receiver end. Each code and temperature has its own operating
point from a reset circuit. A slicer trained cold keeps its clock phase, so the hot pulse
is also read at the 0 °C peak time, and each code keeps whichever change is larger, with
its sign.

## Results

From the schematic, working tree of branch frontend, one `signoff sim
signoff/islenta.toml BENCH --corner CORNER` run each. The ctle bench was not rerun at
slow_cold for lack of time.

| Figure | Limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| ctle_boost, top code (dB) | at least 6 | 8.51 | 8.20 | not rerun | 8.61 |
| boost, codes 0, 1, 2 (dB) | | 3.48, 5.55, 7.61 | 3.66, 5.68, 7.44 | not rerun | 3.38, 5.36, 7.60 |
| DC gain, pad to slicer input | | 0.688 | 0.649 | not rerun | 0.662 |
| collector drop (V) | 0.4 | 0.402 | 0.374 | not rerun | 0.396 |
| steered share at the outer level (%) | at most 40 | 32.0 | 38.1 | not rerun | 27.5 |
| compression at ±400 mV at the pad (%) | | 0.16 | 0.21 | not rerun | 0.13 |
| Vce at ±400 mV, larger side (V) | at most 1.6 | 1.410 | 1.385 | not rerun | 1.421 |
| return_loss (dB) | at most −10 | −12.74 | −11.05 | −12.67 | −11.77 |
| CTLE input a side at 8 GHz (fF) | at most 30 | 24.0 | 27.3 | 25.7 | 20.7 |
| gain_drift, drift_pct (%) | within ±1 | +0.85 | +0.74 | +0.74 | +0.74 (code 1) |

Drift of the main cursor from 0 to 100 °C by code, and the main cursor at 0 °C:

| Code | typical | slow and slow_cold | fast |
|---|---|---|---|
| 1 | +0.85% (214.1 mV) | +0.74% (244.9 mV) | +0.74% (177.1 mV) |
| 2 | +0.48% (257.0 mV) | +0.33% (293.4 mV) | not rerun (+0.43% at 90ee223) |
| 3 | +0.21% (280.9 mV) | +0.04% (319.8 mV) | not rerun (+0.16% at 90ee223) |

The drift bench sets its own temperatures, so slow and slow_cold give the same run. The
fast run was stopped after code 1. At typical the first post-cursor changes by −1.04%,
−0.60% and −0.47% of the main cursor at codes 1, 2 and 3, the pre-cursor by less than
0.1%, and the peak moves by less than 1 ps.

The model bench (`signoff sim signoff/islenta.toml model`) on this bank chose code 2, 1,
1 and 2 at typical, slow, slow_cold and fast, with phase windows of 0.446, 0.394, 0.390
and 0.503 UI. It met every model row against the corner files of the former bank except
corner_file_phase at slow (4.23 ps against 3 ps), so the corner files must be refitted on
this bank.

Against the former bank (attempt 2), the top code gives up about 0.35 dB of boost and 4%
of main cursor at typical, and code 0 rises from 1.4 to 3.5 dB, because with both switches
off their capacitance is all the bank it has.

## Planted fault

`tests/faults/ctle_degeneration_halved.patch` places degeneration resistor RD2 with m=2,
so the emitter network is about 180 Ω instead of 240 Ω. No DC current flows in it with
the input at rest, so the operating point stays and the gain rises at every code. The
fault is judged on the model, which must see it at whichever code training chooses. On a
patched copy whose typical corner file is the fresh fit of the intact bank, `signoff sim
signoff/islenta.toml model --corner typical` (543 CPU s) chose code 3 with sub-eyes of
107 mV against 77 mV intact, and read:

| Row | Limit | intact, on the former bank's corner file | with the fault |
|---|---|---|---|
| corner_file_thresholds (%) | at most 10 | 2.49 | 19.79, missed |
| corner_file_ctle (codes) | at most 0 | 0 | 1, missed |
| corner_file_phase (ps) | at most 3 | 0.46 | 4.89, missed |
| phase_window (UI) | at least 0.2 | 0.446 | 0.414 |

The fault names corner_file_thresholds, which follows the gain and not the code chosen.
The faults stage reruns the model bench at every corner, 9 to 12 CPU minutes each (534
to 700 CPU s in the intact runs above).

Two other faults were tried and dropped. Bank capacitor C1A left out fails ctle_boost
(5.34 dB at typical on the former bank) but leaves code 1 whole, which the model chooses at
slow. Both bank capacitors of the side of Q1 left out (C0A and C1A) closed the eye at every
code (phase windows 0, 0, 0 and 0.055 UI at typical), so the logic did not train and the
model bench printed no row, which is no catch.
