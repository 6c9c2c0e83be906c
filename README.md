# Islenta

Islenta is a PAM4 receiver slice at 16 GBd (32 Gb/s) on IHP SG13G2, for accelerator cards
that talk to each other over a board trace. Every symbol is decided at full rate by three
slicers, with no DFE and no ADC in the path, and demultiplexed to twelve 4 Gb/s thermometer
lines. The analog path is npn13G2 current-mode logic on 2.5 V; bias, controls and the
output lines use sg13_lv CMOS on 1.2 V. It is specified from 0 to 100 °C with both supplies
at ±5%.

```
 bench TX ─ channel ─ pad ─ rx_term ─ ctle ─┬─ slicer 0 ─ L1 demux2 ─┬─ L2 demux2 ─ cml2cmos ×2 ─ out[1:0]
                                            │                        └─ L2 demux2 ─ cml2cmos ×2 ─ out[3:2]
                                            ├─ slicer 1 (same)                                    out[7:4]
                                            └─ slicer 2 (same)                                    out[11:8]
 bench clock ─ clk_rx ─┬─ slicer clock buffers
                       └─ div2 ─ 8 GHz to L1 ─ div2 ─ 4 GHz to L2 ─ ck4_drv ─ ck4
 bias (bandgap, tails, DAC references, centre taps)     lvl_up (1.2 to 2.5 V controls)
```

Each slicer is a replica summer (thr_adder) with its 8-bit threshold DAC (thr_dac) ahead of
a master-slave flip-flop (slicer_ff). In that flip-flop the sample pairs of master and
slave share one current source and the hold pairs another, with the hold current below the
sample current so the output node charges and discharges faster, after "12 Gb/s Data
Decision and 1:2 Demultiplexer in 0.25 µm CMOS", section 2. The port tables are in
[doc/blocks.md](doc/blocks.md).

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 2af9651,
that is `make test` and `signoff run signoff/islenta.toml`, on 2026-12-20. All of them are
from the schematic netlists of the leaf cells, with no layout extracted. The run's verdict
was SIGNOFF OPEN: nothing is signed off yet, and every row it did not meet stands in
`signoff/pending`.

The lane on transistors, 276 symbols compared at each corner after 40 symbols of
settling. A run this short proves no low error rate.

| Row | Limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| prbs_typical, prbs (symbol errors) | 0 | 0 | no operating point | 0 | 0 |
| symbols (compared) | at least 254 | 276 | no operating point | 276 | 276 |
| sub_eye (mV, smallest of three) | at least 40 | 110.9 | no operating point | 116.7 | 80.7 |
| latency (UI) | at most 14 | 7.92 | no operating point | 8.99 | 7.26 |
| energy (pJ/b, stretch row) | at most 8 | 10.87 | no operating point | 9.00 | 13.13 |

The same runs print where each threshold sits in its sub-eye and where each sampling edge
falls within its bit.

| Figure | typical | slow_cold | fast |
|---|---|---|---|
| codes of the lower, middle and upper slicer | 64, 128, 191 | 61, 128, 195 | 71, 128, 184 |
| threshold minus sub-eye centre, lower, middle, upper (% of sub-eye height) | 0.9, −1.5, 2.9 | 1.9, −1.8, 5.4 | 1.7, 2.0, 3.4 |
| L1 demultiplexer clock edge within its bit (%) | 61.9 to 62.7 | 63.1 to 64.5 | 57.7 to 60.4 |
| L2 demultiplexer clock edge within its bit (%) | 59.6 to 60.5 | 61.3 to 61.8 | 57.3 to 58.4 |
| falling edge of ck4 within the line bit (%) | 61.0 to 61.2 | 58.4 to 64.4 | 53.8 to 54.5 |

![Eye at the slicer input at typical](doc/eye_typical.png)

The block benches.

| Row | Limit | typical | slow | slow_cold | fast | Bench |
|---|---|---|---|---|---|---|
| return_loss | at most −10 dB | −12.67 | −11.08 | −12.63 | −11.70 | pad |
| ctle_boost | at least 6 dB | 8.45 | 8.44 | 7.98 | 8.27 | ctle |
| dac_range | at least 300 mV | 308.26 | 307.42 | 309.25 | 306.92 | dac |
| dac_step | at most 2.5 mV | 2.419 | 2.413 | 2.427 | 2.409 | dac |
| input_noise | at most 1.0 mV rms | 0.853 | time-out | 0.813 | 0.818 | noise |
| headroom_vce | at most 1.6 V | 1.432 | no operating point | time-out | 1.474 | headroom |
| headroom_vbc | at most 0.3 V | 0.270 | no operating point | time-out | 0.283 | headroom |
| headroom_lv | at most 1.32 V | 1.200 | no operating point | time-out | 1.260 | headroom |
| gain_drift (project row) | within ±2% | −0.13 | | | | drift |
| dac_step_mismatch (project row, 20 samples) | at most 2.5 mV | 2.500028 | | | | dac |
| dac_range_mismatch (project row, 20 samples) | at least 300 mV | 300.08 | | | | dac |

thr_dac was redrawn after that run. Its thermometer decoder moved into the logic, and the
dac bench now drives the decoded lines as thr_decode does, loads the bias with all three
DACs and starts from a supply ramp in place of an operating point. Its figures below come
from `signoff sim signoff/islenta.toml dac` at commit 9a4795a, on the schematic, nominal at
each corner.

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| range (mV) | 308.17 | 307.32 | 309.16 | 306.83 |
| largest step (mV) | 2.4186 | 2.4126 | 2.4263 | 2.4082 |
| LSB (mV) | 2.4170 | 2.4104 | 2.4248 | 2.4065 |
| DNL (LSB) | 0.0007 | 0.0009 | 0.0006 | 0.0007 |

At typical every unary line weighs 38.690 mV, the binary lines 2.4186, 4.8371, 9.6739 and
19.347 mV, and the threshold with all lines low is −308.17 mV. On the 20 mismatch samples
at typical the largest step is 2.4977 mV (sample 8) and the smallest range 301.32 mV
(sample 19), so both mismatch rows are met, sample 8 by only 2.3 µV. The LSB spreads by
1.1% rms there, and most of that spread comes from the bias cell's bandgap. The same 20
samples at slow run through, but sample 19 gives a range of 299.36 mV there. The rows are
judged at typical, and the design failure note on the DAC range at slow explains why no
resistor length holds both corners on these samples.

The length of RP and RN was set from the design, not on those samples. It puts the nominal
LSB at 2.417 mV, where the step and range rows keep the same margin, 2.4 sigma,
against three spreads: 0.89% rms of the LSB from the bias (an operating-point run of the
bias cell with three thr_dac loads, 40 samples of another draw, `--seed 7`), 1.1% rms on the
worst step (the current cells' matching and the adder's end steps) and 2 mV rms of adder
offset. The nominal LSB differs from that of the previous length, which had been chosen on
the sign-off samples, by 0.03%.

At the slow corner the slice finds no operating point, and the noise and headroom benches
ran into their 30-minute time-out while still in gmin stepping. The design failure note on
the slow corner's operating point gives what we found of its cause. The model, the trim bench, the logic, the flow and
the drawn slicer_ff are not built yet. `signoff/pending` lists each of these with its
reason.

## Using it

The project needs these tools on the machine: ngspice 45, xschem, Tcl 8.6, make, Python 3
with venv, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only
a run of `signoff run` whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make lane` | netlists the cells and runs the lane at the typical corner, printing its figures |
| `make test` | runs the project's own tests, then `signoff run` on every configuration in `signoff/`; the last line is `N passed, N failed` |
| `make lane-standin` | the lane bench on the behavioural stand-ins of `bench/standin` (bring-up only) |
| `make header` | model headers in `build/spice` for design runs outside signoff |

`.ci/run` installs what the project uses and calls `make test`. A failing test case that
stays in is listed with its reason in `tests/misses` and printed as a listed miss. The
channel generator and its check run in a virtual environment that `make venv` builds from
`channel/requirements.txt` (scikit-rf, NumPy, SciPy, Matplotlib). A vector fit's last digits
follow the machine's BLAS kernel, so the rebuild test holds a fresh fit to the committed
channel model by its pulse through ngspice (within 0.5% of the peak) and the loss plot by its
pixels (mean difference at most 0.02), never by bytes.

## How the lane runs

The lane bench (`bench/lane.tcl`) drives the whole slice on transistors. The bench
transmitter sends PRBS7 PAM4 at 800 mVppd through 50 Ω per side, 12 ps edges, 150 fF pads
and 100 nF board capacitors into the channel model, and the receiver pads add 150 fF per
side. The 16 GHz clock comes through 50 Ω per side with 12 ps edges. Each output line is
loaded by one deserialiser data input, the D pin of sg13g2_dfrbpq_1 (1.42 fF in the kit's
typical Liberty) and 50 µm of wire, 11.4 fF in all. ck4 drives the A pin of one
sg13g2_buf_8 (8.57 fF) in each of the twelve deserialisers and 80 fF of wire, 183 fF.
The lines are sampled on the falling edge of ck4, the word boundary is found among the four shifts by aligning the received
symbols with the sent PRBS over all 127 offsets, and every ck4 cycle from the 24th PRBS
symbol on is compared.

The bench takes the three slicers' DAC lines and the clock delay from an inputs file,
`bench/parts/lane_inputs.txt` by default. It holds either the codes, which the bench
decodes as thr_decode does, or the 57 decoded lines themselves. Until the logic trains on
the model, the file holds codes 64, 128 and 191 and the delay that the lane's own short
run at typical found. This stands open as `lane-codes` in `signoff/pending`.

Each corner is one transient from one operating point. The transmitter rests at the
PRBS7 mean, so the board capacitors start charged as after training, and then sends 40
alternating outer symbols whose period is 1/40 longer than a unit interval. Their edges
walk once through the middle slicer's aperture while the slice settles, which gives the
instant at which it samples. 284 PRBS7 symbols follow. The bench clock is a 12 ps
trapezoid's Fourier series up to its third harmonic, as sine sources, because a PWL
clock's vertices hold the time steps under 1 ps. The lane prints its CPU seconds per bit
of transient and those of its operating point. The failure notes on the lane's run time
and on the slow corner's operating point give the measurements behind these choices.

Each latch output starts from an `.ic` that puts it in one of its states, because the
slice's operating point does not converge from balance. The eye above was drawn from the
typical waveform of the run that the results come from, by `scripts/plot_eye.py`.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics and symbols |
| `spice/` | SPICE levels above the leaves: slicer, demux2, div2, rx_slice |
| `bench/` | sign-off benches, the lane bench and its measurement code, bench parts |
| `channel/` | the channel generator and its pulse check |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code; inputs we wrote are in `tests/cases/` |
| `doc/` | block ports, the design review, design failures, plots |
