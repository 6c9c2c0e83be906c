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

All figures are from the schematic netlists of the leaf cells, with no layout extracted,
so every row reads "met on the schematic" at best, and `prbs` holds the schematic slicers
only until the drawn slicer_ff exists. Nothing is signed off yet. The figures do not come
from one run: each table names its runs, `signoff sim` of one bench on main at a named
commit, or on a helper's branch, whose netlists then differ as the table says.

A clean clone of commit ac0ca4a ran `.ci/run` with an empty HOME on this machine (eight
cores). Its own tests passed (700 cases, 163.1 CPU s, 1.8 minutes), and its `signoff run
signoff/islenta.toml` ended SIGNOFF OPEN: every item that failed stands in
`signoff/pending`, and the three planted faults were caught. The figures below are from
that run unless a table names another. It took 63.2 minutes and 6.23 CPU hours (signoff
run 60.7 minutes, of which the faults took 15.2), over both budgets (ci-budget in
`signoff/pending`). The four sweeps took 1000.6 to 1294.3 CPU s against 583 to 723 in the
CI run of commit a648aa3, and the four lanes 496.9 to 663.8 CPU s of transient against 344
to 439, at typical and fast on the same netlists and controls as then, so the machine ran
slower that hour; the run of a648aa3 had taken 37.5 minutes and 3.69 CPU hours. A clean
clone of commit a179227, whose changes after it are documents, ran again with the same
rows, figures and verdict in 68.3 minutes and 6.70 CPU hours, with the lanes at 0.94 to
1.18 CPU s a bit.

Rows not met in that run: `trim_offset_sigma` (5.17 mV) and the four flow rows, whose flow
is not built yet.


### Lane on transistors

Each corner is one transient of the whole slice on the DAC lines, CTLE code and clock
phase that the logic found on that corner's committed model, with every symbol compared
from 16 symbols after the first PRBS symbol reaches the lines. A run this short proves no
low error rate.

Run: the `signoff run` of `.ci/run` on a clean clone of commit ac0ca4a (schematic
netlists, the committed corner files and the starts of `make slice-start` at the lane's own
controls), eight runs at a time on this machine's eight cores.

| Row | Limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| prbs_typical, prbs (symbol errors) | 0 | 0 | 0 | 0 | 0 |
| symbols (compared) | at least 254 | 262 | 262 | 262 | 265 |
| sub_eye (mV, smallest of three) | at least 40 | 104.6 | 138.2 | 119.1 | 89.33 |
| latency (UI) | at most 14 | 7.687 | 8.691 | 8.747 | 7.017 |
| model_agreement (%) | at most 20 | 3.35 | 1.63 | 5.74 | 1.59 |
| ck4_edge_early, ck4_edge_late (project rows, % of the line bit) | 30 to 70 | 54.16 to 54.23 | 57.56 to 57.87 | 59.33 to 60.12 | 47.29 to 47.35 |
| energy (pJ/b, stretch row) | at most 8 | 11.47 | 9.598 | 9.504 | 13.83 |

| Lane figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| trained codes, lower, middle, upper, and CTLE code | 63, 127, 190, 2 | 63, 127, 188, 1 | 53, 126, 200, 2 | 75, 127, 177, 2 |
| model's PRBS7 sub-eye (mV) | 101.1 | 135.9 | 112.3 | 87.91 |
| clock at the pads: from the centre of the data eye at rxp − rxn to the next rising zero crossing of ckp − ckn (ps) | 51.02 | 57.76 | 58.47 | 46.04 |
| CPU s of the operating point and of the transient | 4.0, 584.7 | 3.7, 496.9 | 3.6, 660.1 | 3.7, 663.8 |
| CPU s a bit | 0.8599 | 0.7308 | 0.9707 | 0.9761 |

Every row is met at every corner except the energy stretch row. The ck4 rows place each
falling ck4 edge against the mean phase of all twelve lines' changes (one bit grid at the
circular mean of every line's changes over the compared cycles); single lines change
earlier and later than that mean, and their spread is not measured. The clock row is where each corner's lane ran, referred to the
pads: the data eye's centre is the instant of the widest smallest sub-eye of the settled
PRBS symbols at rxp − rxn, and a user who places the clock's rising crossing that far
after it samples where the lane sampled.

ngspice times its analyses by the wall clock, so the lane takes its CPU seconds from the
kernel's count for its ngspice process and prints ngspice's own times beside them. The
figures of earlier runs (1.25 to 1.47 s a bit at commit 1978189, 1.96 to 2.66 at commit
290437c) are ngspice's times, which grow with the machine's load; the work per bit has not
changed (failure note on the lane's run time). In the CI run above the lane held the
budget of 1.5 CPU s a bit at every corner, at 0.73 to 0.98. About 80% of every iteration
is device load.

The lane starts from the committed start of its corner (`make slice-start`). Each start is
solved at the DAC lines and CTLE code that the lane trains on that corner's committed
file and records them. A lane at other controls (`--inputs`, `--corner-file`, or a corner
file refitted since the starts were made) takes the plain start and says so (failure note
on the lane's stop at typical).


### Clock-phase sweep on transistors

The sweep bench (`bench/sweep.tcl`) runs the front end as rx_slice wires it, up to level
one and its two dividers (level two, the output lines and ck4_drv left out, because they
load only nets that the bench does not read), at the DAC lines and CTLE code that the
logic trains on the corner's committed file, with the lane's transmitter, channel and
clock. Each phase is one noiseless transient of 160 PRBS7 symbols; every slicer's
flip-flop output is read at each c8f crossing, where level one takes it, and about 127
symbols are compared after alignment. Five phases 0.05 UI apart about the model's set
instant give the error-free span, the distance between the outermost phases of the widest
run of error-free phases (project row clock_span, at least 0.2 UI). The specification's
phase window is a model estimate with noise and jitter. A window at a 1e-12 estimate is
narrower than the noiseless span by at least the jitter's tails on both sides: an error
pattern met about once in 127 symbols stays below 1e-12 only about 6.3 sigma inside the
span's edge, 3.2 ps or 0.05 UI a side at 0.5 ps rms, so about 0.1 UI in all. About 127
symbols a phase prove no low error rate.

Run: the `signoff run` of the CI run of commit ac0ca4a (schematic).

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| symbol errors at −0.1, −0.05, 0, +0.05, +0.1 UI | 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0 | 0, 0, 0, 0, 0 |
| clock_span (UI, at least 0.2; the sweep's whole width) | 0.2 | 0.2 | 0.2 | 0.2 |
| model's phase_window (UI) | 0.3661 | 0.3037 | 0.2718 | 0.4344 |
| CPU s of ngspice, five phases | 1130.7 | 1000.6 | 1294.3 | 1246.9 |

The window at a 1e-12 estimate is bounded on transistors at slow, the binding corner, by
`make sweep-bound` (bench/sweep_bound.toml, outside CI). It runs the same bench in 0.0125 UI
steps from −0.15 to −0.05 UI and from +0.15 to +0.25 UI, and at 0, +0.05 and +0.1 UI,
with the transmitter's 12 ps edges read from 0 to 100% and from 20 to 80% (a 20 ps ramp,
centred where the 12 ps ramp is, so that the data eye stays put; the clock keeps its 12 ps
edges). The first erring phases on either side of the set instant, less 2 × 6.3 × 0.5 ps
(0.1008 UI) of jitter tails, bound the window (project row phase_bound, at least 0.2 UI;
`scripts/phase_bound.tcl` exits 1 on a miss).

Run: `make sweep-bound` on the tree of commit 4be8b47 (schematic, slow, CTLE code 1 at
lines 63, 127, 188, 126 or 127 symbols a phase, 6882 CPU s of ngspice in all).

| Figure | edges read 0 to 100% | edges read 20 to 80% |
|---|---|---|
| symbol errors at −0.15, −0.1375, −0.125 UI | 3, 0, 0 | 5, 2, 0 |
| error-free phases | −0.1375 to +0.1875 UI | −0.125 to +0.175 UI |
| symbol errors at +0.1875, +0.2, +0.2125, +0.225 UI | 0, 2, 4, 10 | 3, 6, 10, 11 |
| first erring phases (UI) | −0.15, +0.2 | −0.1375, +0.1875 |
| phase_bound (UI, at least 0.2) | 0.2492, met | 0.2242, met |

Every phase between −0.125 and +0.175 UI was error-free under both readings. The model's
phase_window at slow, 0.3037 UI in the run of the model bench below, lies above both
bounds, so the model overrates the window at slow by at least 0.05 UI.

`make sweep-wide` runs the bench over 0.7 UI at slow and slow_cold in 0.05 UI steps,
outside CI. On the tree of commit 4be8b47 (schematic, CTLE code 2 at lines 53, 126, 200,
3031 CPU s of ngspice) slow_cold decided every symbol from −0.1 to +0.25 UI, with 4 errors
at −0.15 UI and 7 at +0.3 UI, a noiseless span of 0.35 to 0.45 UI, so a window at 1e-12 of
at most 0.45 − 0.1008 = 0.349 UI against the model's 0.2718 UI.

### Model and training

Model estimates from the block runs of each corner, 1 mV rms noise and 0.5 ps rms jitter,
BER 1e-12 contours, at the DAC lines that the logic trained on each fit and the logic's
CTLE code. Run: the model bench in the `signoff run` of the CI run of commit ac0ca4a,
which fits each corner afresh; the committed corner files are fits of the same netlists
(`signoff sim bench/drift_lane.toml fit`, copied by `scripts/save_corner.tcl`) and train
to the same codes.

| Row | Limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| phase_window (UI) | at least 0.2 | 0.3661 | 0.3037 | 0.2718 | 0.4344 |
| threshold_centring (%) | at most 10 | 0.84 | 4.00 | 2.57 | 1.85 |
| training_time (µs, stretch row) | at most 500 | 213.4 | 302.6 | 244.9 | 191.9 |
| CTLE code, logic and model | | 2, 2 | 1, 1 | 2, 2 | 2, 2 |
| trained codes, lower, middle, upper | | 63, 127, 190 | 63, 127, 188 | 53, 126, 200 | 75, 127, 177 |
| decision band (mV, band block run) | | 7.57 | 1.99 | 8.07 | 9.35 |
| noise at the middle slicer (mV rms, noise block run) | | 0.664 | 0.744 | 0.651 | 0.618 |

The corner-file rows and the cross-temperature row come only from the model bench in CI,
which fits afresh and trains on both the fit and the committed file. In the CI run of
commit ac0ca4a the committed files trained to the fresh fits' CTLE codes at every corner,
with thresholds 0.84 to 4.00% of a sub-eye from the fresh centres and the same clock
phases, and the codes trained at the other end of the slow temperature range lay 3.06%
(slow) and 7.47% (slow_cold) from this end's centres. The logic's CTLE code is the model's
own at every corner. The model's slicer run reads the aperture on sharper
edges than the lane's, about 4 ps apart at fast, which the fast lane's model agreement
of 1.59% in that run does not show (failure note on the model's aperture). The typical_hot corner
file, on which the logic bench also trains, is a fit on the present netlists like the
other four (`signoff sim bench/drift_lane.toml fit --corner typical_hot`, the netlists of
commit a6aa9c3),
and the typical_cold file was removed, because its fit ran into the bench's 60-minute
time-out on the loaded machine; `make drift-corners` refits both.

The logic bench (`make -C logic bench`, no corner bears on it) trains on every committed
corner file at 800, 600 and 400 mVppd, with the logic choosing its CTLE code, and runs every
other case of the logic (the small swing at 100 mVppd, a launch at 1.2 times each file's
boundary, the partner sending through the CTLE sweep, dac1 forced to either rail, and the
rest in [doc/logic_bench.md](doc/logic_bench.md)). Its figures on the corner files with the
decision band, and its run time, are in that document.

![Statistical eye and bathtub at slow](doc/eye_slow_model.png)

The statistical eye and its bathtub at the slow corner are the model bench's plot at slow
in the CI run of commit ac0ca4a: the committed corner file at the lines that the logic
trained on it (model estimate, 1 mV rms noise, 0.5 ps rms jitter, the pulse through the
slicer's own response as well as averaged over the aperture, as its title does not say).
The training trace below is `make -C logic train` with the CTLE sweep on the slow corner
file committed at commit bdcef29, before the decision band, drawn by
`scripts/plot_training.py`.

![Training trace at slow](doc/logic_training_slow.png)


### Block benches

Block bench figures. Run: the `signoff run` of `.ci/run` on a clean clone of commit
a6aa9c3 (schematic netlists).

| Row | Limit | typical | slow | slow_cold | fast | Bench |
|---|---|---|---|---|---|---|
| return_loss (dB) | at most −10 | −12.74 | −11.06 | −12.67 | −11.77 | pad |
| ctle_boost (dB) | at least 6 | 8.49 | 8.17 | 7.94 | 8.60 | ctle |
| dac_range (mV) | at least 300 | 308.31 | 308.07 | 307.65 | 308.55 | dac |
| dac_step (mV) | at most 2.5 | 2.4191 | 2.4178 | 2.4145 | 2.4207 | dac |
| input_noise (mV rms) | at most 1.0 | 0.5927 | 0.6218 | 0.5725 | 0.5534 | noise |
| headroom_vce (V) | at most 1.6 | 1.4586 | 1.4873 | 1.5274 | 1.4921 | headroom |
| headroom_vbc (V) | at most 0.3 | 0.2711 | 0.2889 | 0.2550 | 0.2880 | headroom |
| headroom_lv (V) | at most 1.32 | 1.2103 | 1.2263 | 1.1512 | 1.2649 | headroom |
| gain_drift (project row, %, worst of codes 1 to 3) | within ±1 | +0.81 | +0.58 | +0.58 | +0.72 | drift |
| decision_band (stretch project row, mV) | at most 6 | 7.57 | 1.99 | 8.07 | 9.35 | model |

The dac bench starts its nulling integrator 20 mV off balance and runs with a 1 TΩ shunt
on every node (`rshunt`), because from a balanced start the flip-flop's state grew out of
rounding noise in the supply ramp and, at fast and on some mismatch samples, the kit's
self-heating limiter returned NaN there. The shunt works round the solver, not the
circuit; it moves range by about 0.4 µV (failure note on the dac bench's stop at fast).
The drift bench solves one plain operating point at each temperature, by source
stepping with every npn13G2 flagged off at 100 °C and, where that leaves the CTLE off, by
gmin stepping; each pulse then starts from its nodesets by the direct Newton pass, with
the slave latches held by `.ic`. A start that leaves the CTLE off gives no figure
(failure note on the drift bench's operating points).

The dac mismatch rows run 20 fixed-seed samples at typical: in the CI run above the largest
step is 2.4878 mV (sample 8) and the smallest range 300.88 mV (sample 1) (project
rows dac_step_mismatch, at most 2.5 mV, and dac_range_mismatch, at least 300 mV). The
margin is thin, because the bias cell's mismatch moves the LSB by about ±2.5% against the
±1.5% that the plan allows for everything.

The range is binding at slow. The ends deck (`bench/dac_ends.sp`: the dac bench's circuit
and nulling loop at codes 0, 128 and 255, without the flip-flop, about 3 CPU s a run) runs
it on the 20 samples at slow (project row dac_range_slow_mismatch): 300.08 mV on sample
1, the smallest, of 300.08 to 314.21 mV over the 20 (schematic, in the CI run
above). The dac bench at slow on the 20 samples, outside CI, gave a largest step of 2.4917
mV (sample 8) and a smallest range of 300.07 mV (sample 1); its supply ramp stops on some
samples at slow, so no one start ran all 20, and each ran under at least one of three
(failure note on the DAC range at slow, working tree of commit a6aa9c3).

The threshold DAC's reference diode has 40 units of 8 µm and the bandgap sits 4.5% above
zero TC, because the current cells' gate leakage on the reference line had cut the LSB by
5% at fast transistors, 100 °C and low supplies. Its output resistors are 152 Ω with a
unit current of about 7.9 µA, so that the adder's reference pair, whose base currents flow
through them, takes 0.61% of the span at slow and 0.24% at typical (nominal ends deck with
and without that load, schematic, on the same DAC in its first attempt); at 304 Ω and half the current it took 1.21% at slow
(failure note on the DAC range at slow). On the present netlists the ends deck gives an
LSB of 2.3737 to 2.4421 mV and ranges of 302.64 to 311.37 mV over the 24 crossings of
process, passives, temperature and supply (see the crossed corners). The reference filter
is 2.4 pF (τ 0.73 ns); at 304 Ω a 64-LSB step took about 27 ns to settle to 0.07 LSB,
because the switching cells kick the bias line (failure note on the DAC range at fast and
hot), and that settling was not measured again.

The CTLE bank's switches are three times wider with rhigh in series, so each branch holds
its resistance from 0 to 100 °C, and gain_drift is met at every corner on the final
netlists, whose bias currents gain 0.5% from 0 to 100 °C (+0.81% worst, at typical, in the CI run above).
Code 1 is the worst code at every corner. The model's transfer runs put the board
capacitors at the receiver end, so the channel model takes no part in their operating
point (failure note on the model's ac operating point).

The band bench (`bench/band.tcl`, `blocks::band`) ramps the middle slicer's input through
its threshold and back at 0.25 mV a clock period in a running 16 GHz clock, through the
bench clock source, with the level-one demux2 and its route as load, and prints the input
span over which the flip-flop keeps its previous decision. The model's block runs measure
the same band into the corner file: 7.57 mV at typical, 1.99 mV at slow, 8.07 mV at
slow_cold and 9.35 mV at fast (the fits of the committed corner files, `signoff sim
bench/drift_lane.toml fit` at each corner, commit a6aa9c3's netlists). The band grows with the
ramp's rate, so part of the memory lasts longer than a decision (failure note on the
decision band).

The noise bench balances each outer slicer on an input sweep inside its settling run, which
starts from the committed start at every temperature, and prints the noise by block; the
DAC gives 1.2 to 1.6% of the noise power. Up to room temperature the analyses' operating
points leave out the nodesets of the devices' substrate and thermal nodes, because ngspice
clears every nodeset's row against every node on each iteration until it releases them,
and the 3029 nodesets held the slice at 2.5 s a load. At 100 °C each slicer's input
current is first balanced at DC (source stepping with every npn13G2 flagged off, then a
secant step by the direct Newton pass), because the sweep's balanced state, a point of a
moving transient, left the outer slicers with no operating point or one 11.3 mV off
balance once the DAC currents were doubled; in the CI run above the slow corner read
0.6218 mV rms (failure notes on the noise operating points and on the DAC range at
slow). The model's noise block run at the middle slicer reads 0.664, 0.744, 0.651 and 0.618 mV rms at typical,
slow, slow_cold and fast (the same fits).

The adder's gain was raised to 0.75 at zero threshold with 92 Ω degeneration, which cut
the noise at typical to 0.772 mV rms and the flip-flop's offset share, but its gain of 0.29
at ±300 mV let the DAC's end steps follow the adder's mismatch: 8 of the 20 dac samples
stepped over 2.5 mV (up to 2.7314 mV). That attempt was withdrawn, and the adder is back at
a gain of 0.52 at zero and 0.44 at ±300 mV, now with 45 Ω loads, 72 Ω degeneration and
4 mA tails, which halve its output time constant into the flip-flop (failure note on the
clock-phase window at slow). Both gain budgets need a larger load drop (failure note on
the adder's gain).

The trim bench (`bench/trim.sp`) trims the middle slicer as the sequencer does and reads it
in a running 16 GHz clock. Each pass (the corner's temperature, then 0 °C and 100 °C on the
same mismatch sample) starts from the sample's own operating point at code 128 with the
short asserted. The short holds both inputs at one DC level but leaves about 87% of a
signal, so the trim needs an idle partner. A reading ramps the transmitter up through the
slicer's flip and down again, 2 mV at the slicer input a decision. The middle of the two
edges, measured from the idle input, is the offset that the trim sees, and their distance
is the band. The code is the highest whose middle lies at or below the idle input, taken
from the middle at code 128 and the sample's own step, then read again there, and the hot
figure is read at 100 °C on the code found at 0 °C. Its start parts are solved from the
bench's own circuit and carry a stamp of their netlists (`make trim-nodesets`), a start
that leaves the CTLE off is repeated with every npn13G2 flagged off, and above 50 °C the
step is held to 20 ps (failure note on the trim bench). In the CI run above all 20
samples ran: residuals of 0.06 to 2.53 mV (trim_residual met), hot residuals of 0.30 to
4.66 mV (trim_hot_residual met), and the slicer's own untrimmed offset with a sigma of
5.17 mV (−9.90 to 11.68 mV), so trim_offset_sigma stands in `signoff/pending`. The band
read by the trim bench, with mismatch, spans 6.7 to 17.8 mV.

The demultiplexer latches and the dividers' masters are `cml_latch_bare`, without the
followers that drove nothing. The clock-path bench places level one at 63 to 69%, level
two at 60 to 64% and ck4 at 47 to 63% of their bits over the four corners (branch dac,
`make clock-corners`, schematic; level one at slow has 1.1% of a bit to its 70% bound). At
typical with the clock stopped, the slice draws 145.9 mA from vcc and 0.51 mA from vdd
(365.4 mW, 11.42 pJ/b), read per block by `make energy` (schematic, netlists of commit
a6aa9c3, outside signoff):

| Block | vcc (mA) | vdd (mA) |
|---|---|---|
| slicer_ff ×3 | 33.22 | 0 |
| thr_adder ×3 | 27.07 | 0 |
| demux2, level two ×6 | 18.75 | 0 |
| demux2, level one ×3 | 18.58 | 0 |
| div2, 8 GHz | 9.44 | 0 |
| ctle | 8.79 | 0 |
| clk_rx | 7.83 | 0 |
| div2, 4 GHz | 7.33 | 0 |
| thr_dac ×3 | 6.16 | 0 |
| cml2cmos ×12 | 5.09 | 0.475 |
| bias | 2.58 | 0 |
| ck4_drv | 1.05 | 0.039 |
| rx_term, lvl_up | 0 | 0 |

Planted faults, each a patch applied to a copy: a unary DAC cell on a binary line must fail
dac_step, a search that keeps the lower edge of its span must fail the logic bench (8
failures in a run of four of its cases, branch logic), and the CTLE's degeneration
resistor RD2 placed twice must fail corner_file_thresholds, a row of the model (19.79% at
typical against 10%, branch frontend), which the model sees at whichever code training
chooses. The ctle bench no longer carries a pivot option.

The crossed corners of process, passives, temperature and supply are in
[doc/crossed_corners.md](doc/crossed_corners.md). Without its pivot option the ctle bench
meets ctle_boost at fast transistors on wcs passives, 0 °C and high supplies (9.52 dB,
branch frontend). On the present netlists the ends deck holds the DAC's range at all 24
crossings; the dac bench at the crossings (run on the former DAC only) and the ctle bench
at the fast hot crossing on these netlists stand under crossed-corners in
`signoff/pending`.


## Registers

The register block (`apb_regs`) is 32 bits wide on APB, byte addressed. The table below
is generated by `logic/regs.tcl` from `logic/registers.txt`, which also gives the
SystemVerilog package, the C header and the bench's Python constants (`make -C logic
regs`, into `build/logic`).

<!-- Generated by logic/regs.tcl from logic/registers.txt. -->

| Register | Offset | Access | Reset | Fields |
|---|---|---|---|---|
| CTRL | 0x00 | RW | 0x00000000 | start [0], lock [1], trim_short [2], search [3] |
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
| ID | 0x68 | RO | 0x49534C03 | value [31:0] |
| TRIAL | 0x6C | RO | 0x00000000 | errors [9:0], ones [19:10], bubbles [29:20] |

Sequencer states (STATUS.state, CAUSE.state): 0 idle, 1 trim, 2 align, 3 wait, 4 search,
5 check, 6 done, 7 fail. Causes: 0 none, 1 input not idle, 2 trim at rail, 3 no lock, 4 no
error-free code, 5 span too narrow, 6 errors in the final check, 7 time-out. CTRL.search
runs the search and the final check alone, on the kept trim codes and the checker's lock.
Writes to DAC0 to DAC2, and CTRL writes with any bit set, are refused with pslverr while
the sequence runs.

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
| `make slice-start` | the lane's operating point at every corner (`bench/parts/slice_start_CORNER.sp`) at the controls that the lane trains on the corner's committed file, which the lane, the headroom and the noise bench start from, after a change of any cell or level that the slice places or of a corner file; `make -j4 slice-start` runs the corners side by side |
| `make trim-nodesets`, `make ctle-start` | the trim bench's and the ctle bench's typical starts, after a change of their circuits |
| `make dac-crossed`, `make dac-slow-mismatch` | the dac bench at the 24 crossings of process, passives, temperature and supply, and its 20 mismatch samples at slow (outside signoff) |
| `make clock-corners`, `make energy` | the clock-path bench at the four corners, and the slice's supply current by block at typical |
| `make -C logic bench` | the logic bench on the cycle model (cocotb on Icarus), with the reset and checker tests |
| `make -C logic train PARAMS=FILE` | one training of the logic on a corner file, writing `train.json` and a trace |
| `make -C logic lint synth reset` | Verilator lint, Yosys synthesis through `read_slang`, the reset test |
| `make lane-standin` | the lane bench on the behavioural stand-ins of `bench/standin` (bring-up only) |
| `make header` | model headers in `build/spice` for design runs outside signoff |
| `tclsh scripts/save_corner.tcl RUN [CONFIG]` | copies a model bench run's corner file to `model/corners/` |

`.ci/run` installs what the project uses and calls `make test`. The test runner runs the
test scripts side by side, as many as the machine has cores, prints each script's output
whole in the order of their names, and ends with the CPU and wall time of each stage (the
own tests and each `signoff run`), read from its children's rusage. A failing test case that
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
| op | nothing itself: its node voltages start the transfer and noise runs |
| transfer | the transfer from the bench transmitter through couplings, channel and pads to the slicer input, at each CTLE code and with trim_short asserted, 50 MHz to 64 GHz, the middle summer's gain at 100 MHz, and the middle slicer's own transfer from its input to its flip-flop's data pair |
| ctle_dc | the CTLE's large-signal curve at the top code |
| dac | the threshold of each of the middle DAC's 19 lines alone, and with all lines low |
| noise | the noise at the middle slicer's input |
| slicer | the aperture of the middle slicer, with the width of its bracket, and the delays from the bench clock source to its pad and on to the slicer clock |
| band | the input span over which the middle slicer's flip-flop keeps its previous decision, read both ways in a running 16 GHz clock with the level-one demux2 as its load |

The bench prints the CPU seconds of each run and model step, and their sum
(`model_cpu_s`). `python -m model fit` turns the runs' outputs into a corner file (`model/`). The model decides as the
slicer does: the pulse goes through the slicer's own response (the adder with the
flip-flop as its load, its delay taken off because the aperture run holds it) and is
averaged over the aperture bracket, and the flip-flop's decision band enters as an offset of half the band against the previous decision, in the
statistical eye and in the cycle model. `python -m model choose` picks the CTLE code with
the widest phase window of the statistical eye (1 mV rms noise, 0.5 ps rms jitter, BER
1e-12) and gives the best sampling instant of that code, counted from the start of the
transmitter's edge that launches the decided symbol. That instant sets the bench clock
for every code, as a clock on a card would. `make -C logic train` runs the RTL with the C
training program on that corner's cycle model at that instant. One trim, one alignment and
one baseline wait at code 3 are followed by a search alone (CTRL.search) at codes 0, 1 and
2, and the program keeps the code whose smallest error-free span is widest, searching once
more there unless it was the last code searched. The cycle model reads the 57 decoded DAC
lines through the per-line weights of the dac run, adds each slicer's offset, 1 mV rms of
noise and 0.5 ps rms of seeded jitter, and carries the couplings' baseline shift (100 nF
against 100 Ω). The model bench then prints the statistical eye at the trained lines and
the logic's code at the set instant (`phase_window_ui`, `threshold_error_pct`,
`training_us`), with the logic's code (`ctle_code`) beside the model's own
(`model_ctle_code`).

The lane does not repeat these block runs. It trains the logic on the committed corner
file of its corner (`model/corners`, written from a model bench run by
`scripts/save_corner.tcl`), which the logic bench also trains on. So that the file cannot
fall behind the circuit unseen, the model bench trains on it as well and prints how far
that training lies from the one on its fresh fit: the CTLE code (project row
corner_file_ctle, no change), the thresholds read on the fresh model (corner_file_thresholds,
at most 10% of a sub-eye) and the clock phase (corner_file_phase, within 3 ps). At the two
slow corners, one part at 100 °C and at 0 °C, the model bench also holds the codes trained
on the other corner's file and reads them on its own fit, with each slicer's offset carried
from the other end in proportion to absolute temperature (project row
cross_temperature_thresholds, at most 10%).

The lane drives the whole slice on transistors with the DAC lines that the RTL decoder
holds after that training, the CTLE code that the logic chose, and the bench clock at the
model's set instant. The bench transmitter sends PRBS7 PAM4 at 800 mVppd
through 50 Ω per side, 12 ps edges, 150 fF pads and 100 nF board capacitors into the
channel model, and the receiver pads add 150 fF per side. It rests at the PRBS7 mean, then
sends 40 alternating outer symbols 1/40 longer than a unit interval, whose edges walk once
through the middle slicer's aperture, and 300 PRBS7 symbols. The bench drives the 16 GHz
clock at 600 mVppd differential into a matched load, through 50 Ω per side with 12 ps
edges (0 to 100%), as that trapezoid's Fourier series up to its third harmonic, with
150 fF pads and 100 nF board capacitors. Each output
line is loaded by one deserialiser data input and 50 µm of wire (11.4 fF), and ck4 by
twelve sg13g2_buf_8 inputs and 80 fF of wire (183 fF). The lines are sampled on the falling
edge of ck4, the word boundary is found by aligning the received symbols with the sent PRBS
over all 127 offsets, and every symbol is compared from 16 symbols after the first PRBS
symbol reaches the lines. The lane finds that arrival in the decoded lines and fails unless
the alignment falls on it. Each
corner is one transient from one operating point, and the lane prints its CPU seconds a
bit. `model_error_pct` compares the model's PRBS7 eye at the trained lines with the
smallest transistor sub-eye.

The lane and the headroom bench start from the committed node voltages of the lane's
operating point at their corner (`make slice-start`), with a direct Newton pass on KLU and
every npn13G2 flagged off above room temperature, in 10 to 15 iterations. Each start
records the DAC lines and CTLE code it was solved at, the lane takes it only at those
controls, and the held benches ramp away from them. A start made from other netlists, or a
lane at other controls, does not use it: the bench then starts from the latch states with
every thermal node at the die temperature and no direct Newton pass, and says so (failure
notes on the lane's run time, on the lane's stop at typical and on the slow corner's
operating point). The model's transfer runs put
the board capacitors at the receiver end, so the channel model takes no part in their
operating point, and every ac and noise run takes the plain start (failure note on the
model's ac operating point).

The logic's cases, its pipe protocol to the training program and its figures are in
[doc/logic_bench.md](doc/logic_bench.md). The front end's temperature behaviour is in
[doc/frontend_temperature.md](doc/frontend_temperature.md), the crossed corners in
[doc/crossed_corners.md](doc/crossed_corners.md), and the design review with its three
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
