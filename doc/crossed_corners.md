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

The run cost 675 CPU s on a machine shared with other runs. Crossings a and b were not
rerun on the present bank and bench, so their ctle figures above are those of commit
1978189, which still carried the pivot option.

**dac at a, open, and the range misses the row.** The bench's start-up transient from
`uic` stopped at 172.6 ns on "timestep too small" in slicer_ff. A 200 ns supply ramp in
place of 1 µs ran through and gave a range of 293.11 mV and a largest step of 2.304 mV
(LSB 2.299 mV). At typical and at b that ramp reproduces the bench's figures to five
digits, so the range is the settled one and falls 6.9 mV short of dac_range. Ramps of
300 ns and 5 µs stopped like 1 µs, so the bench keeps its ramp. The DAC is not changed,
because the scale that crossing a needs would put the typical mismatch sample 8 over the
step limit.

The failure notes on operating points at the crossed corners and on the DAC range at the
fast hot crossing give the starts that were tried and the cause.

## Not run

- The mismatch rows (dac_step_mismatch, dac_range_mismatch) at any crossing.
- The noise, headroom, drift, model and lane benches. The headroom rows (Vce, Vbc and the
  sg13_lv voltage) are the ones most likely to move at crossing c, with fast devices on
  the high supply at 0 C.
- Crossings other than a, b and c, such as slow transistors with bcs passives at 0 C.
