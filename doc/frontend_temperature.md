# Front end over temperature

The rsil termination (+3100 ppm/K) lifts the level at the pad by 16.5% from 0 to 100 °C.
The CTLE takes that back in its load, which is rppd in series with rhigh (−2300 ppm/K), so
the cancellation scales the gain equally at every frequency. The emitter network that sets
the zero with the RC bank is rppd only and stays put. The rhigh share of the load (38%, 35 Ω
of 91 Ω) was set on the drift bench at typical.

Because the tail current is V_BG over an rppd resistor, the load drop follows the load
resistance. It is 0.40 V at 27 °C and falls with the load from 0 to 100 °C.

## Benches

All three benches load the CTLE with its real next stage: three thr_adder, each with its
thr_dac near a sub-eye centre (codes 64, 128 and 192) and its slicer_ff. The slicer clock
rests with ckp 300 mV below ckn, so every master is transparent and its data pair loads
the adder as it does while sampling.

| Bench | What it prints |
|---|---|
| pad | return loss from 10 MHz to 8 GHz at the top code, CTLE input capacitance a side at 8 GHz |
| ctle | collector drop, DC gain, boost at 8 GHz for every code, compression at ±400 mV at the pad, peak Vce and Vbc there, steered share of a tail at the outer level |
| drift | main cursor, first pre-cursor and first post-cursor at the slicer input at 0 and 100 °C, their changes, and the main cursor at 100 °C read at the 0 °C peak time |

The drift bench sends one outer symbol (400 mV into a matched load) from the bench
transmitter through the channel model, at the top code, on the corner's process and
supplies. Each temperature is a run of its own from zero supplies (see the failure note on
the front-end benches).

## Results

From the schematic, one `signoff sim signoff/islenta.toml BENCH --corner CORNER` run each
on this branch. An empty cell was not measured.

| Figure | Limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| ctle_boost, top code (dB) | at least 6 | 8.85 | no operating point | 8.47 | 9.04 |
| boost, codes 0, 1, 2 (dB) | | 1.41, 5.28, 7.49 | | 1.24, 5.24, 7.29 | 1.41, 5.07, 7.45 |
| DC gain, pad to slicer input | | 0.689 | | 0.732 | 0.686 |
| collector drop (V) | 0.4 | 0.403 | | 0.412 | 0.411 |
| steered share at the outer level (%) | at most 40 | 32.0 | | 33.9 | 27.4 |
| outer level at the pad, at the slicer input (mV) | | 373.7, 257.3 | | 381.1, 278.5 | 328.6, 225.2 |
| compression at ±400 mV at the pad (%) | | 0.16 | | 0.15 | 0.13 |
| peak Vce at ±400 mV (V) | at most 1.6 | 1.409 | | 1.438 | 1.411 |
| return_loss (dB) | at most −10 | −12.71 | −11.08 | −12.64 | −11.74 |
| CTLE input a side at 8 GHz (fF) | at most 30 | 24.8 | 27.3 | 26.4 | 21.8 |
| main cursor at 0 °C, 100 °C (mV) | | 267.6, 266.9 | 198.1, 216.0 | 198.1, 216.0 | 248.9, 256.3 |
| gain_drift, main cursor (%) | within ±1 | −0.24 | +9.05 | +9.05 | +2.95 |
| main cursor at the 0 °C peak time (%) | | −0.37 | +8.99 | +8.99 | +2.70 |
| pre-cursor change (% of main) | | +0.16 | +0.99 | +0.99 | +0.22 |
| post-cursor change (% of main) | | +3.03 | −1.14 | −1.14 | +1.35 |

The ctle bench at slow found no operating point for its DC sweeps with the slicers in place,
so it gives no figure there (see the failure note on the front-end benches). The drift
bench sets its own temperatures, so slow and slow_cold, which share process and supplies,
give the same run. The drift misses its row at slow and fast, which the failure note on
the drift at the process corners covers.
The input noise was not measured on this design.

## Planted fault

`tests/faults/ctle_bank_cap_open.patch` leaves out the wire from the emitter of Q1 to bank
capacitor C0A, so the code0 step adds almost nothing. Codes 1 and 3 change, codes 0 and 2
do not. Its effect on the pulse at the slicer input at typical (27 °C, one run each):

| Code | Main cursor (mV) | First pre-cursor (mV) | First post-cursor (mV) | Second post-cursor (mV) |
|---|---|---|---|---|
| 1, intact | 201.4 | 2.1 | −1.5 | 3.4 |
| 1, with the fault | 159.9 | 4.1 | 28.3 | 11.4 |
| 3, intact | 270.1 | 3.0 | −39.9 | −20.8 |
| 3, with the fault | 239.5 | 2.2 | −24.6 | −8.2 |

At code 1 the fault takes 21% off the main cursor and leaves a first post-cursor of 14% of
the intact main cursor, because code 1 then boosts like code 0. Whether that closes the
phase window is for the model to show.
