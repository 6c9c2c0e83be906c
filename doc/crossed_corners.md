# Crossed corners

The four locked corners move the MOS process, the npn13G2 and the passives in the same
direction and pair each with one temperature and one supply. The specification allows
0 to 100 C and ±5% on both supplies at any process, so we also run three crossings that
the locked corners do not hold. Each block's shortest bench runs once at each crossing.
These runs are checks outside CI, and the locked corners and the limits file are unchanged.

## Crossings

| Crossing | MOS | HBT | res, cap | Temperature | vdd, vdd_cmos (V) |
|---|---|---|---|---|---|
| a, fast hot low | ff | bcs | bcs | 100 C | 2.375, 1.14 |
| b, slow transistors on fast passives | ss | wcs | bcs | 100 C | 2.375, 1.14 |
| c, fast transistors on slow passives | ff | bcs | wcs | 0 C | 2.625, 1.26 |

Each crossing is a configuration outside the repository that includes
`signoff/islenta.toml` and adds one `[[corner]]`. The clock-path bench has no entry in
that file, because its ck4 rows are judged on the lane, so the configuration adds it as
well. Crossing b, for example:

```toml
include = "signoff/islenta.toml"
name = "crossed-b"

[[bench]]
name = "clock_path"
command = "tclsh bench/clock_path.tcl"
cell = ["bias", "clk_rx", "slicer_ff", "cml_latch", "cml2cmos", "ck4_drv"]

[[corner]]
name = "slow_bcs_hot_low"
process = "ss"
vdd = 2.375
temp = 100
res = "bcs"
cap = "bcs"
hbt = "wcs"
params = {vdd_cmos = 1.14}
```

Crossings a and c are written the same way, named `fast_hot_low` and
`fast_wcs_cold_high`. From the repository's root, two processes at a time:

```sh
signoff sim CONFIG BENCH --corner CORNER --schematic --samples 0 -j 1 --out DIR
```

BENCH is `pad`, `ctle`, `dac` and `clock_path` in turn. `--samples 0` leaves out the
mismatch rows of the dac bench, so only the nominal DAC is run.

## Results

Schematic netlists from `make netlist`, benches and cells of commit 579a380. The pad and
dac runs were made at commit 2a7d04c, whose benches and cells are the same, and the ctle
row comes from a clean clone of commit 1978189, whose ctle bench has a new start. The ck4
rows belong to the lane, and the clock-path bench gives the same figures on the clock path
alone. The dac figures at a come from the bench's deck with a shorter supply ramp (see
below), because the bench's own start stops there.

| Bench | Row (limit) | a, fast hot low | b, slow on bcs passives | c, fast on wcs passives |
|---|---|---|---|---|
| pad | return_loss (at most −10 dB) | −12.78 dB, met | −12.63 dB, met | −12.73 dB, met |
| ctle | ctle_boost (at least 6 dB) | 8.72 dB, met (1978189) | 7.56 dB, met (1978189) | 9.52 dB, met (present bank and bench, see below) |
| dac | dac_range (at least 300 mV) | 293.11 mV, missed (200 ns ramp) | 308.45 mV, met | 305.05 mV, met |
| dac | dac_step (at most 2.5 mV) | 2.304 mV, met (200 ns ramp) | 2.421 mV, met | 2.395 mV, met |
| clock_path | ck4 cycles missed of 24 (none) | 0, met | 0, met | 0, met |
| clock_path | ck4_edge_early (at least 30%) | 53.81%, met | 58.06%, met | 44.83%, met |
| clock_path | ck4_edge_late (at most 70%) | 53.86%, met | 58.61%, met | 44.94%, met |

Other figures of the same runs:

| Figure | a | b | c |
|---|---|---|---|
| CTLE collector drop (V) | 0.332 | 0.324 | 0.454 |
| DC gain, pad to slicer input | 0.578 | 0.543 | 0.780 |
| boost at codes 0, 1, 2 (dB) | 1.69, 5.14, 7.30 | 1.48, 4.55, 6.39 | 1.51, 6.14, 8.68 |
| steered share at the outer level (%) | 33.6 | 32.3 | 32.7 |
| Vce at ±400 mV, larger side (V) | 1.382 | 1.431 | 1.377 |
| Vbc at ±400 mV, larger side (V) | 0.070 | 0.046 | 0.228 |
| outer level at the slicer input (mV) | 222.9 | 208.9 | 297.2 |
| DAC LSB (mV), DNL (LSB) | 2.299, 0.0021 | 2.419, 0.0007 | 2.393, 0.0010 |
| CTLE input a side at 8 GHz (fF) | 22.3 | 25.8 | 24.5 |
| ck4 low / high (V) | −0.03 / 1.18 | −0.03 / 1.04 | −0.03 / 1.31 |
| ck4 period (ps) | 250.0 to 250.0 | 249.9 to 250.3 | 249.9 to 250.1 |
| repeated line bits | 0 | 0 | 0 |

Every measured figure meets its row except the DAC range at a. The front-end gain follows the
passives more than the transistors: 0.578 and 0.543 with bcs passives, 0.780 with wcs
passives (c, which is also cold and on the high supply). The outer level at the slicer
input therefore spreads from 209 mV at b to 297 mV at c, and the CTLE's forward base-
collector voltage at ±400 mV reaches 0.228 V at c. The headroom row allows 0.3 V at the
operating point, and its own bench was not run at the crossings.

## Failures and mends

**clock_path at b, mended.** From the plain start (latches held by `.ic`, thermal nodesets,
no direct Newton pass) dynamic gmin stepping failed, and we stopped true gmin stepping
after 5 CPU minutes. Above 27 C the bench now solves the same circuit at the typical
process, 27 C and the nominal supplies first, and starts the corner's transient from those
node voltages with source stepping, which costs about 80 CPU s. That start fails at
crossing a, where the plain start converges, so the bench falls back to the plain start
when it fails. At crossing a the whole run then costs 375 CPU s against 188 CPU s with the
plain start alone, and its figures are the same. At typical the bench is unchanged, and at
the locked slow corner both starts give every figure of the bench alike. These runs use
the same configurations with `--corner typical` and `--corner slow`, and the plain start at
slow is the bench of commit 2a7d04c.

| Clock path, locked corner | ck4 missed | ck4 fall in the line bit | ck4 period (ps) | ck4 low / high (V) |
|---|---|---|---|---|
| typical | 0 | 53.88 to 54.00% | 249.9 to 250.1 | −0.04 / 1.25 |
| slow, plain start | 0 | 58.37 to 58.93% | 249.8 to 250.2 | −0.03 / 1.11 |
| slow, typical start | 0 | 58.37 to 58.93% | 249.8 to 250.2 | −0.03 / 1.11 |

**ctle at a, mended.** At commit 2a7d04c the operating point for the AC run at code 0
failed in every stepping method, and nodesets on the bias cell carried codes 0 and 1 and
then lost code 2. From commit 1978189 the ctle bench holds every pivot to a tenth of its
column (`.options pivrel=0.1`) and, above 27 C, starts each operating point from its own
solution at 27 C (the note on the front end's bench operating point). With that bench
crossing a reads codes 0 to 2 at 1.69, 5.14 and 7.30 dB and ctle_boost 8.72 dB, and
crossing b gives the same figures as before (`signoff sim` of each crossing's
configuration from a clean clone of 1978189). The pivot option has since been removed
(crossing c below), and the bench without it was not rerun at a, so whether the settled
start alone carries crossing a is open.

**ctle at c, mended.** At commit 1978189 the run at crossing c, which keeps the plain
start because it is at 0 C, was still in its operating points at the 30-minute time-out,
with dynamic and true gmin stepping failing 17 times. Its deck with the line
`.options pivrel=0.1` taken out converged without a stepping failure and read
ctle_boost 10.22 dB and codes 0 to 2 at 1.51, 6.14 and 8.68 dB (CTLE bank of that
commit). The option had been added only for the bank fault, which is now judged on the
model, so the bench no longer carries it. The present bench on the present bank (wider
switches with rhigh in series), `signoff sim` of crossing c's configuration on the working
tree of branch frontend, converged without a stepping failure and read:

| Figure at c | Present bank |
|---|---|
| ctle_boost, top code (dB) | 9.52, met |
| boost at codes 0, 1, 2 (dB) | 3.80, 6.23, 8.51 |
| DC gain, pad to slicer input | 0.791 |
| collector drop (V) | 0.461 |
| compression at ±400 mV at the pad (%) | 0.14 |
| Vce, Vbc at ±400 mV, larger side (V) | 1.373, 0.236 |
| steered share at the outer level (%) | 32.7 |
| outer level at the pad, at the slicer input (mV) | 381.3, 301.1 |

The run cost 675 CPU s on a machine shared with other runs. The bench without the pivot
option then ran at crossings a and b on the netlists of commit 1b37212, whose thr_dac and
bandgap amplifier were later returned to the present ones (failure note on the DAC range
at slow): ctle_boost 8.57 dB at a (codes 0 to 2 at 3.60, 5.51 and 7.62 dB, DC gain 0.567)
and 7.59 dB at b, both met. The table above keeps the figures of commit 1978189 for a and
b, and neither crossing was rerun on the present netlists.

**dac at a, mended in the circuit.** The bench's start-up transient from `uic` stopped at
172.6 ns on "timestep too small" in slicer_ff. A 200 ns supply ramp in place of 1 µs ran
through and gave a range of 293.11 mV and a largest step of 2.304 mV (LSB 2.299 mV). At
typical and at b that ramp reproduces the bench's figures to five digits, so the range was
the settled one and fell 6.9 mV short of dac_range. Ramps of 300 ns and 5 µs stopped like
1 µs, so the bench keeps its ramp. The cause was the gate leakage of the current cells on
the DAC's reference line, and the DAC now has a larger reference diode (next section and
the failure note on the DAC range at the fast hot crossing).

The failure notes on operating points at the crossed corners and on the DAC range at the
fast hot crossing give the starts that were tried and the cause.

## Threshold DAC at every crossing and with mismatch at slow

The DAC's LSB fell 5% at crossing a because the current cells' thin-oxide gates on the
reference line leak, and the leakage grows with temperature and the fast MOS process
(failure note on the DAC range at the fast hot crossing). The reference diode now has 40
units, and V_BG rises 0.5% from 0 to 100 C. Two make targets run the dac bench outside
CI: `make dac-crossed` at all 24 crossings of MOS process (ss, tt, ff, with the npn13G2
at wcs, typ, bcs), passives (wcs, bcs), 0 and 100 C and both supplies at ±5%, without
mismatch, and `make dac-slow-mismatch` on the 20 fixed-seed samples at slow. A dac run
costs about 600 CPU s on this machine under load, so neither has been run whole.

An operating-point deck of bias, the three DACs and the adder (outside signoff) gives the
LSB from codes 0 and 255 in about 25 CPU s. It matched the dac bench's LSB to 0.1% at
typical and at crossing a. On the schematic of the working tree of branch dac, before the
fix and with it:

| Crossing | LSB before (mV) | LSB with the fix (mV) | range with the fix (mV) |
|---|---|---|---|
| typical | 2.4167 | 2.4172 | 308.20 |
| ff, bcs, 100 C, low (a) | 2.2968 | 2.3826 | 303.78 |
| ff, wcs, 100 C, low | | 2.3720 | 302.43 |
| ff, wcs, 0 C, low | | 2.3913 | 304.88 |
| tt, wcs, 0 C, low | | 2.4034 | 306.44 |
| ss, wcs, 100 C, high | | 2.4287 | 309.66 |
| ss, bcs, 100 C, high | | 2.4423 | 311.39 |

The first form of the fix (rsil in the legs) gave all 24 crossings on the same deck, from
2.3778 mV (ff, wcs, 100 C, low) to 2.4425 mV (ss, bcs, 100 C, high); the fix gives the
same ends within 0.3%, so its smallest LSB is 0.8% above the 2.353 mV that the range needs,
and its largest 2.3% below the step limit before DNL. The fast MOS process on low supplies
at 100 C is the low end, because 1.3 to 1.6% of the reference still leaks there.

Runs of the dac bench's own deck (schematic, working tree of branch dac, one process
each):

| Run | range_mv | step_mv | lsb_mv | dnl_lsb | CPU s |
|---|---|---|---|---|---|
| typical, before the bias change (first form of the fix, rsil in the legs) | 307.57 | 2.4136 | 2.4123 | 0.0005 | not recorded |
| typical sample 8, first form of the fix | 312.76 | 2.5104 (missed) | 2.4728 | 0.0152 | 594 |
| typical sample 8, with the fix | 313.60 | 2.4996 | 2.4692 | 0.0123 | 584 |
| slow sample 19, with the fix | stopped at 0.73 µs in the supply ramp, "timestep too small" in the slicer | | | | 20 |
| slow sample 19, with the fix, operating-point deck | 300.14 | | 2.3643 | | |

The sample decks are signoff's deck for slow sample 1 with the seed and, for typical, the
corner's libraries and supplies changed. The fixed-seed draws follow the order of the
devices, so the first form of the fix, which added two resistors to thr_dac, drew other
values for every later device. On those draws typical sample 8 stepped over the row and
typical sample 1 reached only 301.03 mV (operating-point deck), so no scale held both. The
fix keeps the DAC's devices, and its samples draw what the landed design drew.

A code step does not settle in the 10 ns that the 2.4 pF reference filter alone would
give. In a transient of bias, the three DACs, the adder and slicer_ff at typical (the
dac bench's loads, lines driven through 1 kΩ with 1 ns edges, 50 ps steps, 53 CPU s), a
step of four unary lines from code 96 to 160 (64.14 LSB) leaves 1.59 mV (0.66 LSB) of
error 10 ns after the edge, 0.68 mV after 15 ns, and enters 0.07 LSB only 27 ns after the
edge. The switching cells kick the idac gate line down by 2.9 mV and vcas up by 26 mV, and
the cells' current follows the gate line until the diode has recharged it. The filter's own
time constant is 1.46 ns, so the slow part is the reference line, not the filter. This is
not yet mended.

### The present DAC at every crossing

On the schematic of commit a6aa9c3, whose DAC has half the output resistance and twice
the current of the one above (`make crossed-config`, then `signoff sim
build/crossed/crossed.toml dac_ends --corner` all 24 crossings, no mismatch), the ends deck
(`bench/dac_ends.sp`, codes 0, 128 and 255, without the flip-flop) ran at all 24: ranges
of 302.64 mV (ff, wcs, 100 C, low) to 311.37 mV (ss, bcs, 100 C, high), LSB 2.3737 to
2.4421 mV. Every crossing holds the range. The dac bench was not run at the crossings on
these netlists.

On the schematic of commit fcba3ca, with the former DAC, the ends deck gave 301.95 to
309.72 mV at all 24. The dac bench ran through at 15 (steps of 2.3921 to 2.4299 mV); at the
other 9 (tt and ff at 100 C, and tt, bcs, 0 C, high) it stopped in its supply ramp at
about 0.13 µs, on "timestep too small" in the flip-flop's slave hold pair (xff.xq12). Its
deck without slicer_ff (a design run, not the bench) ran 7 of those 9 (steps of 2.3808 to
2.4260 mV) and stopped in the ramp at ff, wcs, 100 C, low and tt, bcs, 100 C, low, in the
adder (xadd.xq4). So on those netlists the step was met at the 22 crossings that ran.

## Clock path and demultiplexer at the four corners

The demultiplexer's latches and the dividers' master latches have no followers, since their
outputs drive the next latch or a line converter directly (cml_latch_bare). Only the
dividers' slave latches keep theirs, for the next level's clock and for ck4_drv. The
clock-path bench prints where each sampling edge falls within the bit that it samples:
the 8 GHz clock in the slicer's output bit (level one), the 4 GHz clock in the level-one
bit (level two) and the fall of ck4 in the line bit. Each must lie between 30% and 70%.
`make clock-corners` runs it at the four locked corners.

Schematic netlists of the working tree of branch dac, `signoff sim` of the crossed
configuration, one process at a time:

| Corner | ck4 missed of 24 | ck4 fall in the line bit | level one | level two | ck4 period (ps) | ck4 low / high (V) | op, transient (CPU s) |
|---|---|---|---|---|---|---|---|
| typical | 0 | 54.00 to 54.12% | 63.15 to 63.90% | 60.14 to 60.80% | 249.9 to 250.1 | −0.03 / 1.25 | 217, 336 |
| slow | 0 | 58.05 to 58.70% | 68.62 to 68.90% | 62.97 to 63.75% | 249.7 to 250.1 | −0.03 / 1.10 | 325, 296 (and 224 for the typical start) |
| slow_cold | 0 | 61.20 to 63.09% | 64.98 to 65.76% | 61.86 to 62.48% | 249.1 to 250.4 | −0.03 / 1.18 | 297, 300 |
| fast | 0 | 47.17 to 47.26% | 59.53 to 60.41% | 58.07 to 58.61% | 250.0 to 250.1 | −0.03 / 1.31 | 363, 360 |

Every edge lies inside its window, with no line bit repeated. Level one at slow is the
closest, 1.1% of a bit from the late bound. The bench did not print the level positions
before the followers were removed, so we have no figure of the same bench to compare them
with; ck4 moved by less than 0.4% of a bit at typical and slow against the table above.

## Not run

- The mismatch rows (dac_step_mismatch, dac_range_mismatch) at any crossing, and the dac
  bench at any crossing on the present netlists (above).
- The noise, headroom, drift, model and lane benches. The headroom rows (Vce, Vbc and the
  sg13_lv voltage) are the ones most likely to move at crossing c, with fast devices on
  the high supply at 0 C.
- Crossings other than a, b and c, such as slow transistors with bcs passives at 0 C.
