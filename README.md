# Islenta

Islenta is a PAM4 receiver slice at 16 GBd (32 Gb/s) on IHP SG13G2, for accelerator cards
that talk to each other over a board trace. Every symbol is decided at full rate by three
slicers, with no DFE and no ADC in the path, and demultiplexed to twelve 4 Gb/s thermometer
lines. The analog path is npn13G2 current-mode logic on 2.5 V; bias, controls and the
output lines use sg13_lv CMOS on 1.2 V. It is specified from 0 to 100 °C with both supplies
at ±5%. Logic on the 125 MHz word clock trims the slicers' offsets and trains their
thresholds.

```
 bench TX ─ channel ─ pad ─ rx_term ─ ctle ─┬─ slicer 0 ─ L1 demux2 ─┬─ L2 demux2 ─ cml2cmos ×2 ─ out[1:0]
                                            │                        └─ L2 demux2 ─ cml2cmos ×2 ─ out[3:2]
                                            ├─ slicer 1 (same)                                    out[7:4]
                                            └─ slicer 2 (same)                                    out[11:8]
 bench clock ─ clk_rx ─┬─ slicer clock buffers
                       └─ div2 ─ 8 GHz to L1 ─ div2 ─ 4 GHz to L2 ─ ck4_drv ─ ck4
 bias (bandgap, tails, DAC references, centre taps)     lvl_up (1.2 to 2.5 V controls)

 islenta_logic (125 MHz): apb_regs ─ bringup_seq ─ word_align ─ prbs7_check
                          thr_decode ─ dac0..2_u[14:0], dac0..2_b[3:0], ctle_code, trim_short
```

Each slicer is a replica summer (thr_adder) with its threshold DAC (thr_dac) ahead of a
master-slave flip-flop (slicer_ff). In that flip-flop the sample pairs of master and slave
share one current source and the hold pairs another, with the hold current below the
sample current so the output node charges and discharges faster, after "12 Gb/s Data
Decision and 1:2 Demultiplexer in 0.25 µm CMOS", section 2. thr_dac holds only its current
cells, switches and level shift. The logic's thr_decode drives its fifteen unary lines
(`dacS_u[14:0]`, 16 LSB each) and four binary lines (`dacS_b[3:0]`), so code
16 · (unary lines high) + b sets the threshold at (code − 127.5) · LSB. The port tables
are in [doc/blocks.md](doc/blocks.md).

## Results

Every figure in this section comes from one run of `.ci/run` on a clean clone of commit
1978189 (`make test`, then `signoff run signoff/islenta.toml`) with an empty HOME, which
took 63 minutes on 8 cores against CI's limit of 60 and its aim of 30. The test runner
gave 402 passed and 0 failed, and the sign-off ended SIGNOFF OPEN: 27 of 35 spec items
passed in 2768 s, every failing item stood in `signoff/pending`, and the fault stage caught
all three planted faults in 857 s. All figures are from the schematic netlists of the leaf
cells, with no layout extracted, so every row reads "met on the schematic" at best, and
`prbs` holds the schematic slicers only until the drawn slicer_ff exists. Nothing is
signed off yet.

### Lane on transistors

Each corner is one transient of the whole slice on the DAC lines, CTLE code and clock
phase that the logic found on that corner's committed model, with 260 symbols compared
after the vernier and 24 PRBS symbols of settling. A run this short proves no low error
rate.

| Row | Limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| prbs_typical, prbs (symbol errors) | 0 | 0 | 0 | 0 | 0 |
| symbols (compared) | at least 254 | 260 | 260 | 260 | 260 |
| sub_eye (mV, smallest of three) | at least 40 | 117.3 | 141.7 | 137.0 | 101.2 |
| latency (UI) | at most 14 | 7.60 | 8.72 | 8.82 | 6.90 |
| model_agreement (%) | at most 20 | 2.10 | 0.97 | 0.52 | 1.04 |
| ck4_edge_early, ck4_edge_late (project rows, % of the line bit) | 30 to 70 | 54.0 to 54.1 | 57.2 to 57.5 | 59.3 to 60.1 | 47.3 to 47.3 |
| energy (pJ/b, stretch row) | at most 8 | 10.91 | 9.09 | 9.03 | 13.17 |

| Lane figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| trained CTLE code | 2 | 1 | 1 | 2 |
| trained codes, lower, middle, upper | 61, 127, 192 | 59, 127, 193 | 61, 127, 191 | 73, 128, 180 |
| bench clock delay from the model (ps) | 48.23 | 61.24 | 0.98 | 42.70 |
| sampling instant against the best of the eye (ps) | 0.02 | -0.79 | 1.01 | 1.28 |
| model's PRBS7 sub-eye (mV) | 114.8 | 143.0 | 137.7 | 100.1 |
| threshold minus sub-eye centre, lower, middle, upper (% of height) | -0.4, -0.8, -2.0 | 0.5, 0.4, -2.1 | 1.3, -0.4, -3.3 | 0.8, 0.9, -2.2 |
| CPU s a bit of transient | 1.252 | 1.267 | 1.451 | 1.474 |
| operating point, transient (CPU s) | 276, 811 | 847, 821 | 291, 940 | 280, 955 |

In that run every lane corner kept the lane's budget of 1.5 CPU s a bit and stayed under
30 CPU minutes (the slow corner 27.8), with other benches sharing the eight cores. The
earlier run at commit 5cc37c2, under heavier load, read 1.46 to 1.87 CPU s a bit and 37
CPU minutes at slow, so the budget holds only with some margin to the machine's load.

### Model and training

Model estimates from the block runs of each corner, 1 mV rms noise and 0.5 ps rms jitter,
at the DAC lines that the logic trained, BER 1e-12 contours.

| Row | Limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| phase_window (UI) | at least 0.2 | 0.4378 | 0.3562 | 0.3753 | 0.4981 |
| threshold_centring (%) | at most 10 | 2.70 | 2.30 | 1.50 | 2.81 |
| training_time (µs, stretch row) | at most 500 | 110.7 | 120.6 | 119.3 | 104.5 |
| corner_file_ctle (project row, codes) | 0 | 0 | 0 | 0 | 0 |
| corner_file_thresholds (project row, %) | at most 10 | 2.70 | 2.30 | 1.50 | 2.81 |
| corner_file_phase (project row, ps) | at most 3 | 0.00 | 0.00 | 0.00 | 0.00 |
| cross_temperature_thresholds (project row, %) | at most 10 | | 3.42 | 6.26 | |
| CTLE code chosen by the model |  | 2 | 1 | 1 | 2 |

The committed corner files equal the fresh fits of that run, so the three corner-file rows
read what the fresh fit reads. The cross-temperature row holds at slow the codes trained on
the committed slow_cold file, and at slow_cold those trained on the slow file.

![Statistical eye and bathtub at slow](doc/eye_slow_model.png)

The statistical eye and its bathtub at the slow corner come from `python -m model eye` on
the corner file and `train.json` of `signoff sim signoff/islenta.toml model --corner slow`
at commit da10264 (model estimate, 1 mV rms noise, 0.5 ps rms jitter). The training trace
below is `make -C logic train` on that corner's cycle model, which the same run made,
drawn by `scripts/plot_training.py`.

![Training trace at slow](doc/training_slow.png)

The logic bench (`make -C logic bench`, no corner bears on it) trains on the committed
corner files (the four locked corners and the typical process at 0 °C and 100 °C) and runs every case of the logic; in that CI run it gave
failures 0, small_swing_reported 1, readback_errors 0 and unknown_outputs
0 (rows logic_bench, logic_small_swing, logic_readback and logic_reset).

### Block benches

| Row | Limit | typical | slow | slow_cold | fast | Bench |
|---|---|---|---|---|---|---|
| return_loss (dB) | at most −10 | -12.71 | -11.08 | -12.64 | -11.74 | pad |
| ctle_boost (dB) | at least 6 | 8.86 | 8.17 | 8.42 | 9.10 | ctle |
| dac_range (mV) | at least 300 | 308.17 | 307.32 | 309.16 | 306.83 | dac |
| dac_step (mV) | at most 2.5 | 2.4186 | 2.4126 | 2.4264 | 2.4082 | dac |
| input_noise (mV rms) | at most 1.0 | 0.941 | time-out, no figure | 0.924 | 0.861 | noise |
| headroom_vce (V) | at most 1.6 | 1.461 | 1.487 | 1.529 | 1.495 | headroom |
| headroom_vbc (V) | at most 0.3 | 0.270 | 0.285 | 0.255 | 0.286 | headroom |
| headroom_lv (V) | at most 1.32 | 1.200 | 1.222 | 1.140 | 1.260 | headroom |
| gain_drift (project row, %, worst of codes 1 to 3) | within ±1 | 2.04 | 1.38 | 1.38 | 2.35 | drift |

The dac mismatch rows run 20 fixed-seed samples at typical: the largest step is
2.4977 mV (sample 8) and the smallest range 301.32 mV (sample 19) (project rows
dac_step_mismatch, at most 2.5 mV, and dac_range_mismatch, at least 300 mV). At slow one of
the same samples reads 299.36 mV (failure note on the DAC range at slow), which signoff does
not judge.

Above room temperature the headroom and noise benches start from the lane's own DC circuit
(the lane's codes, the clock and the input at rest) and reach their held states inside the
transient, because from their own states no stepping method found an operating point at
slow (failure notes on the slow corner's operating point and on the held states). The
headroom bench now meets its three rows at every corner; its operating point at slow cost
606 CPU s in that run. The noise bench at slow gets as far as the middle slicer, which reads
1.026 mV rms (above the 1.0 mV limit) in the schematic run outside signoff that the note on the noise operating points records, and then the outer slicers'
probe operating point finds no solution; in the CI run the bench was still in that
operating point at its 30-minute time-out, so `input_noise` has no figure at slow and
stands in `signoff/pending` (failure note on the noise operating points).

The drift row misses at codes 1 and 2 after three recorded attempts (failure note on the
drift at the corners). The third, wider bank switches with rhigh in series, met the row on
the drift bench (+0.85% worst, at typical and code 1), but with it the front end's ac
operating points at typical found no solution in the model bench, so the schematic keeps
the second attempt, whose figures are above.

The trim bench (`bench/trim.sp`) trims the middle slicer on transistors as the sequencer
does, with eight bisection steps on the code from the slicer's decisions while the short
is asserted. It then reads both edges of the slicer's flip with the transmitter, each after
a preset slot on its own side, and prints their middle as the residual and their distance
as the band. The hot figure is read at 100 °C with the code trimmed at 0 °C on the same
sample. Without mismatch (`signoff sim` of the trim bench, schematic, deck of commit 9ec833b, outside CI) it reads
1.29 mV with a 4.78 mV band at typical and 0.99 mV with a 1.31 mV band at slow, and
1.31 and 1.01 mV hot. On the 20 fixed-seed mismatch samples at typical the residual
reaches 5.58 mV (sample 10), because the bench's trim decides on single decisions inside
the band, and the hot residual reaches 10.75 mV (sample 14, whose offset moves 7.2 mV from
27 °C to 100 °C at one code); samples 10 and 11 fall beyond the hot reading's span and
sample 12 stops at 100 °C. A sample costs about 290 CPU s, so the bench is not run in
signoff, and both trim rows stand in `signoff/pending` (failure note on the trim bench).

Planted faults, each a patch applied to a copy, all caught in the CI run: a unary DAC cell
on a binary line fails dac_step (41 mV at every corner), a search that keeps the lower edge
of its span fails the logic bench (14 failures), and the CTLE's bank capacitor C1A left out
fails ctle_boost (5.34, 5.20, 5.22 and 5.20 dB at typical, slow, slow_cold and fast). The
ctle bench reaches its faulted operating points because it now holds every pivot to a
tenth of its column and, above room temperature, starts from its own 27 °C solution (the
note on the front end's bench operating point). The fault is judged by ctle_boost and not by
phase_window: the model re-chooses the CTLE code, and codes 1 and 2 each keep a wide window
with the other step of the bank gone (the note on the front end over temperature).

The drift lanes (`make drift-corners drift-lane`, outside CI) train the typical process at
one end of the temperature range and run the lane at the other. With the model's block runs
at 100 °C now converging, both ran on the schematic at commit 5a5ea64 with 0 errors in 260
symbols each: trained at 0 °C and run at 100 °C the smallest sub-eye was 115.8 mV and the
worst threshold 3.6% off its centre, and trained at 100 °C and run at 0 °C 114.8 mV and
-4.2%.

The crossed corners of process, passives, temperature and supply are in
[doc/crossed_corners.md](doc/crossed_corners.md). On the present netlists every measured
figure meets its row except the DAC range at fast transistors, 100 °C and low supplies
(293.11 mV against 300 mV). The ctle bench of commit 1978189 meets ctle_boost at that
crossing (8.72 dB), but at fast transistors on wcs passives, 0 °C and high supplies it ran
into its time-out, which its pivot option causes (the same deck without it gives
10.22 dB).

## Registers

The register block (`apb_regs`) is 32 bits wide on APB, byte addressed. The table below
is generated by `logic/regs.tcl` from `logic/registers.txt`, which also gives the
SystemVerilog package, the C header and the bench's Python constants (`make -C logic
regs`, into `build/logic`).

<!-- Generated by logic/regs.tcl from logic/registers.txt. -->

| Register | Offset | Access | Reset | Fields |
|---|---|---|---|---|
| CTRL | 0x00 | RW | 0x00000000 | start [0], lock [1], trim_short [2] |
| STATUS | 0x04 | RO | 0x00000000 | busy [0], done [1], fail [2], locked [3], shift [5:4], state [11:8], refused [12] |
| CAUSE | 0x08 | RO | 0x00000000 | cause [3:0], state [11:8], slicer [13:12] |
| DAC0 | 0x0C | RW | 0x00000080 | code [7:0] |
| DAC1 | 0x10 | RW | 0x00000080 | code [7:0] |
| DAC2 | 0x14 | RW | 0x00000080 | code [7:0] |
| CTLE | 0x18 | RW | 0x00000003 | code [1:0] |
| TO_TRIM | 0x1C | RW | 0x000004E2 | cycles [23:0] |
| TO_ALIGN | 0x20 | RW | 0x000030D4 | cycles [23:0] |
| TO_WAIT | 0x24 | RW | 0x000030D4 | cycles [23:0] |
| TO_SEARCH | 0x28 | RW | 0x0000927C | cycles [23:0] |
| TO_CHECK | 0x2C | RW | 0x000004E2 | cycles [23:0] |
| SEARCH_WAIT | 0x30 | RW | 0x00001D4C | cycles [23:0] |
| DWELL | 0x34 | RW | 0x00082004 | settle [7:0], search [15:8], trim [23:16] |
| MIN_SPAN | 0x38 | RW | 0x00000008 | codes [7:0] |
| EXPECT_OUTER | 0x3C | RW | 0x00000048 | codes [7:0] |
| TRIM0 | 0x40 | RO | 0x00000000 | code [7:0] |
| TRIM1 | 0x44 | RO | 0x00000000 | code [7:0] |
| TRIM2 | 0x48 | RO | 0x00000000 | code [7:0] |
| SPAN0 | 0x4C | RO | 0x00000000 | low [7:0], high [15:8] |
| SPAN1 | 0x50 | RO | 0x00000000 | low [7:0], high [15:8] |
| SPAN2 | 0x54 | RO | 0x00000000 | low [7:0], high [15:8] |
| ERR0 | 0x58 | RO | 0x00000000 | errors [15:0] |
| ERR1 | 0x5C | RO | 0x00000000 | errors [15:0] |
| ERR2 | 0x60 | RO | 0x00000000 | errors [15:0] |
| LOCKS | 0x64 | RO | 0x00000000 | count [15:0] |
| ID | 0x68 | RO | 0x49534C02 | value [31:0] |
| TRIAL | 0x6C | RO | 0x00000000 | errors [9:0], ones [19:10], bubbles [29:20] |

Sequencer states (STATUS.state, CAUSE.state): 0 idle, 1 trim, 2 align, 3 wait, 4 search,
5 check, 6 done, 7 fail. Causes: 0 none, 1 input not idle, 2 trim at rail, 3 no lock, 4 no
error-free code at the expected code, 5 span too narrow, 6 errors in the final check,
7 time-out. Writes to DAC0 to DAC2 and CTLE are refused with pslverr while the sequence
runs.

## Using it

The project needs these tools on the machine: ngspice 45, xschem, Tcl 8.6 with tcllib,
make, Python 3 with venv, gcc, Icarus Verilog, Verilator and Yosys (for `make -C logic
lint synth`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command.
Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make test` | runs the project's own tests, then `signoff run` on every configuration in `signoff/`; the last line is `N passed, N failed` |
| `make lane` | netlists the cells and runs the lane at the typical corner, trained on the committed corner file |
| `make drift-corners`, `make drift-lane` | corner files of the typical process at 0 °C and 100 °C, then a lane at each end on the codes trained at the other (`bench/drift_lane.toml`, outside signoff) |
| `make trim-nodesets` | the trim bench's typical start (`bench/parts/trim_nodesets.sp`), after a change of its circuit |
| `make -C logic bench` | the logic bench on the cycle model (cocotb on Icarus), with the reset and checker tests |
| `make -C logic train PARAMS=FILE` | one training of the logic on a corner file, writing `train.json` and a trace |
| `make -C logic lint synth reset` | Verilator lint, Yosys synthesis through `read_slang`, the reset test |
| `make lane-standin` | the lane bench on the behavioural stand-ins of `bench/standin` (bring-up only) |
| `make header` | model headers in `build/spice` for design runs outside signoff |
| `tclsh scripts/save_corner.tcl RUN [CONFIG]` | copies a model bench run's corner file to `model/corners/` |

`.ci/run` installs what the project uses and calls `make test`. A failing test case that
stays in is listed with its reason in `tests/misses` and printed as a listed miss; every
test script ends with its own `N passed, M failed` line. The channel generator, the model
and the logic bench run in a virtual environment that `make venv` builds from
`channel/requirements.txt` and `logic/bench/requirements.txt` (scikit-rf, NumPy, SciPy,
Matplotlib, cocotb 2.0.1). A vector fit's last digits follow the machine's BLAS kernel, so
the rebuild test holds a fresh fit to the committed channel model by its pulse through
ngspice (within 0.5% of the peak) and the loss plot by its pixels, never by bytes.

## How the slice trains

The `model` and `lane` benches are one script, `bench/lane.tcl`, with an argument. The
model bench starts with short ngspice runs of the front end and its three slicers at the
corner, never the whole slice (`bench/lib/blocks.tcl`):

| Run | What the model takes from it |
|---|---|
| transfer | the transfer from the bench transmitter through couplings, channel and pads to the slicer input, at each CTLE code and with trim_short asserted, 50 MHz to 80 GHz |
| ctle_dc | the CTLE's large-signal curve at the top code |
| dac | the threshold of each of the middle DAC's 19 lines alone, and with all lines low |
| noise | the noise at the middle slicer's input |
| slicer | the aperture of the middle slicer and the delays from the bench clock source to its pad and on to the slicer clock |

`python -m model fit` turns these into a corner file (`model/`), `python -m model choose`
picks the CTLE code with the widest phase window of the statistical eye (1 mV rms noise,
0.5 ps rms jitter, BER 1e-12), and `make -C logic train` runs the RTL with the C training
program on that corner's cycle model. The cycle model reads the 57 decoded DAC lines
through the per-line weights of the dac run, adds each slicer's offset and 1 mV rms of
noise, and carries the couplings' baseline shift (100 nF against 100 Ω). The model bench
then prints the statistical eye at the trained lines: `phase_window_ui`,
`threshold_error_pct` and `training_us`.

The lane does not repeat these block runs. It trains the logic on the committed corner
file of its corner (`model/corners`, written from a model bench run by
`scripts/save_corner.tcl`), which the logic bench also trains on. So that the file cannot
fall behind the circuit unseen, the model bench trains on it as well and prints how far
that training lies from the one on its fresh fit: the CTLE code (project row
corner_file_ctle, no change), the thresholds read on the fresh model (corner_file_thresholds,
at most 10% of a sub-eye) and the clock phase (corner_file_phase, within 3 ps). At the two
slow corners, one part at 100 °C and at 0 °C, the model bench also holds the codes trained
on the other corner's file and reads them on its own fit (project row
cross_temperature_thresholds, at most 10%).

The lane drives the whole slice on transistors with the DAC lines that the RTL decoder
holds after that training, the trained CTLE code, and the bench clock placed where the
model puts the best sampling instant. The bench transmitter sends PRBS7 PAM4 at 800 mVppd
through 50 Ω per side, 12 ps edges, 150 fF pads and 100 nF board capacitors into the
channel model, and the receiver pads add 150 fF per side. It rests at the PRBS7 mean, then
sends 40 alternating outer symbols 1/40 longer than a unit interval, whose edges walk once
through the middle slicer's aperture, and 284 PRBS7 symbols. The 16 GHz clock comes through
50 Ω per side as a 12 ps trapezoid's Fourier series up to its third harmonic. Each output
line is loaded by one deserialiser data input and 50 µm of wire (11.4 fF), and ck4 by
twelve sg13g2_buf_8 inputs and 80 fF of wire (183 fF). The lines are sampled on the falling
edge of ck4, the word boundary is found by aligning the received symbols with the sent PRBS
over all 127 offsets, and every ck4 cycle from the 24th PRBS symbol on is compared. Each
corner is one transient from one operating point, and the lane prints its CPU seconds a
bit. `model_error_pct` compares the model's PRBS7 eye at the trained lines with the
smallest transistor sub-eye.

At 100 °C the operating points start with every npn13G2 thermal node at the die
temperature and no direct Newton pass, and the model's ac and noise runs start from the
same circuit's typical operating point (see the failure notes on the slow corner's
operating point and on the model's ac operating point).

The logic's cases, its pipe protocol to the training program and its figures are in
[doc/logic_bench.md](doc/logic_bench.md). The front end's temperature behaviour is in
[doc/frontend_temperature.md](doc/frontend_temperature.md), the crossed corners in
[doc/crossed_corners.md](doc/crossed_corners.md), and the design review with both of its
readings in [doc/design_review.rst](doc/design_review.rst).

## Layout

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics and symbols |
| `spice/` | SPICE levels above the leaves: slicer, demux2, div2, rx_slice |
| `bench/` | sign-off benches, the lane and model script, block runs, measurement code, bench parts |
| `model/` | the NumPy model, its statistical eye and cycle model, and the committed corner files |
| `logic/` | the SystemVerilog logic, its register table and generator, the C training program and the cocotb bench |
| `channel/` | the channel generator and its pulse check |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | own tests; inputs we wrote are in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | block ports, the design review, design failures, notes and plots |
