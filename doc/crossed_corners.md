# Crossed corners

The four locked corners move the MOS process, the npn13G2 and the passives in the same
direction and pair each with one temperature and one supply. The specification allows
0 to 100 C and ±5% on both supplies at any process, so we also ran three crossings that
the locked corners do not hold. Each block's shortest bench ran once at each crossing, on
the schematic netlists of commit 85208b9. These runs are checks outside CI and the limits
file is unchanged.

## Crossings

| Crossing | MOS | HBT | res, cap | Temperature | vdd, vdd_cmos (V) |
|---|---|---|---|---|---|
| a, fast hot low | ff | bcs | bcs | 100 C | 2.375, 1.14 |
| b, slow transistors on fast passives | ss | wcs | bcs | 100 C | 2.375, 1.14 |
| c, fast transistors on slow passives | ff | bcs | wcs | 0 C | 2.625, 1.26 |

Each crossing is one extra `[[corner]]` in a configuration outside the repository that
includes `signoff/islenta.toml` and adds nothing else. Crossing b, for example:

```toml
include = "signoff/islenta.toml"
name = "crossed-b"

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

Crossings a and c are written the same way, named `fast_hot_low` and `fast_wcs_cold_high`.
The deck headers that signoff wrote were checked for the library sections (mos, res, cap,
hbt and dio), `.temp` and both supply parameters.

## Results

Schematic, one `signoff sim` run per cell of the table.

| Bench | Row (limit) | a, fast hot low | b, slow on bcs passives | c, fast on wcs passives |
|---|---|---|---|---|
| pad | return_loss (at most −10 dB) | −12.78 dB, met | −12.63 dB, met | −12.73 dB, met |
| ctle | ctle_boost (at least 6 dB) | no figure, operating point not found (see below) | 7.56 dB, met | 10.22 dB, met |
| dac | dac_range (at least 300 mV) | no figure, the start-up transient stopped | 308.45 mV, met | 305.05 mV, met |
| dac | dac_step (at most 2.5 mV) | no figure, the start-up transient stopped | 2.421 mV, met | 2.395 mV, met |
| clock_path | ck4_cycles (0 missed) | 0 of 24, met | no figure, operating point not found | 0 of 24, met |
| clock_path | ck4_edge_early (at least 30%) | 53.81%, met | no figure | 44.83%, met |
| clock_path | ck4_edge_late (at most 70%) | 53.86%, met | no figure | 44.94%, met |

Other figures of the same runs:

| Figure | a | b | c |
|---|---|---|---|
| CTLE collector drop (V) | 0.332 | 0.324 | 0.454 |
| DC gain, pad to slicer input | 0.578 | 0.543 | 0.780 |
| boost at codes 0, 1, 2 (dB) | | 1.48, 4.55, 6.39 | 1.51, 6.14, 8.68 |
| steered share at the outer level (%) | | 32.3 | 32.7 |
| Vce at ±400 mV, larger side (V) | | 1.432 | 1.377 |
| Vbc at ±400 mV, larger side (V) | | 0.046 | 0.228 |
| outer level at the slicer input (mV) | | 208.9 | 297.2 |
| DAC LSB (mV), DNL (LSB) | | 2.419, 0.0007 | 2.393, 0.0009 |
| CTLE input a side at 8 GHz (fF) | 22.3 | 25.8 | 24.5 |
| ck4 low / high (V) | −0.03 / 1.18 | | −0.03 / 1.31 |
| ck4 period (ps) | 250.0 to 250.0 | | 249.9 to 250.1 |
| repeated line bits | 0 | | 0 |

Every figure that was measured meets its row. Four runs gave no figure, and each of them
stopped in the simulator before it measured anything. None of them shows a circuit that
misses a limit, but none proves its rows either, so those rows stay open at those
crossings.

The front-end gain follows the passives more than the transistors. The DC gain from pad
to slicer input is 0.578 and 0.543 with bcs passives (a and b) and 0.780 with wcs
passives (c, which is also cold and on the high supply). The outer level at the slicer
input therefore spreads from 209 mV at b to 297 mV at c. The CTLE's forward base-collector voltage
at ±400 mV reaches 0.228 V at c. The headroom row allows 0.3 V at the operating point,
and its own bench was not run at the crossings.

## Runs without a figure

**clock_path at b.** The bench holds the divider latches with `.ic`. Dynamic gmin, true
gmin and source stepping failed, and the transient operating point stopped with the time
step too small at `xbias.xq1[7]`. The circuit does have an operating point there. The same
deck with the `.ic` lines taken out and a plain `op` in place of the transient converged in
dynamic gmin stepping (vtail 0.6255 V, with the dividers balanced at zero as expected
without `.ic`). The whole slice is known to fail the same way at 100 C with its latches
held by `.ic`, while the clock-path bench converges with that start at the locked slow
corner. With bcs resistors the bias cell alone puts vtail at 0.6255 V against 0.5897 V at
slow (ss, wcs, 100 C, low supplies), so the tails run at more current than at slow on the
same supply. We did not find which device
fails first, so ck4 is unknown at this crossing.

**ctle at a.** The first two operating points converged (collector drop and DC gain in the
table). The third, for the AC run at code 0 after `alterparam` and `reset`, failed in
dynamic gmin, true gmin and source stepping, and the transient operating point was still
running after 11 minutes, when we stopped it. A second run of the same bench failed the
same way. Its transient operating point for code 0 stopped after about 11 minutes with the
time step too small at `xbias.xq1[7]`, the device named at b, and the operating point for
code 1 then failed gmin and source stepping as well. We stopped that run after 17 minutes.
Since signoff voids a run on any ngspice error, this bench cannot give ctle_boost at a
until every operating point converges. The failure note on the front-end benches with the slicers as load describes the same
failures of later operating points at slow.

**dac at a.** The bench starts from zero with `uic` and ramps both supplies over 1 µs. The
run stopped at 194 ns, with vcc near 0.46 V, with the time step too small in the npn13G2
`xff.xq12` of slicer_ff. The DAC therefore never reached its first code. The note on the
DAC bench's operating point with mismatch reports the same stop in slicer_ff for a faster
ramp. Here the 1 µs ramp does not avoid it at ff and bcs, 100 C and 2.375 V. The cause is
not found.

## Commands

From the worktree's root, with the three configurations in /tmp/crossed, two processes
at a time:

```sh
signoff sim /tmp/crossed/a.toml BENCH --corner fast_hot_low --schematic --samples 0 -j 1 --out /tmp/crossed/out/a.BENCH
signoff sim /tmp/crossed/b.toml BENCH --corner slow_bcs_hot_low --schematic --samples 0 -j 1 --out /tmp/crossed/out/b.BENCH
signoff sim /tmp/crossed/c.toml BENCH --corner fast_wcs_cold_high --schematic --samples 0 -j 1 --out /tmp/crossed/out/c.BENCH
```

BENCH is `pad`, `ctle`, `dac` and `clock_path` in turn. `--samples 0` leaves out the two
mismatch rows of the dac bench (20 samples each), so only the nominal DAC was run.

The second ctle run at a used `--out /tmp/crossed/out/a.ctle2`. The two checks of the
clock path at b were plain ngspice runs of decks taken from the failed run's folder:

- the bias cell alone with the bench's idac loads, `op` at crossing b and again with the
  slow corner's res and cap sections,
- the whole clock-path deck with the `.ic` lines removed and `op` in place of `tran`.

## Not run

- The mismatch rows (dac_step_mismatch, dac_range_mismatch) at any crossing.
- The noise, headroom, drift, model and lane benches. The headroom rows (Vce, Vbc and the
  sg13_lv voltage) are the ones most likely to move at crossing c, with fast devices on the
  high supply at 0 C.
- Crossings other than a, b and c, such as slow transistors with bcs passives at 0 C.
