# Front-end benches with the slicers as load

## Symptom

Once the pad, ctle and drift benches carried the real next stage (three thr_adder with
their thr_dac and slicer_ff), they stopped converging:

- In the ctle bench the first operating point converged, and every later one (an `op`
  after `alter`, or the first point of a DC sweep) failed through gmin and source stepping
  into a transient operating point that gave up with the time step too small. Each failed
  operating point took several CPU minutes, and one run reached the 30-minute time-out.
- A `.nodeset` on the slave outputs made the first operating point converge and every
  later one fail.
- With the channel model in the circuit, the operating point at 0 °C on the typical
  process fell into a false state with the CTLE off and ctap at 1.01 V. The same deck with
  the channel replaced by two 1 Ω resistors converged.
- At 100 °C on the typical process, no operating point was found for the drift bench's
  circuit at all, with `.options noopiter` and a `.nodeset` of 0 K on every npn13G2
  thermal node, or without them.

## Cause

We did not find the device that fails first. What the runs show:

- ngspice 45 starts a later operating point from the state that the one before it left,
  and from there gmin stepping fails. An operating point from a reset circuit converges
  as the first one did.
- Gmin stepping adds a conductance on every node, including the state nodes of the
  channel's vector fit, whose controlled sources have gains near 1e9, so its steps do
  not lead back to the solution.
- At 100 °C the thr_dac and thr_adder alone fail as well (the note on the slow corner's
  operating point has the table of partial decks).

## Fix

- Every front-end bench starts its operating points as the slice does: a `.nodeset` of
  0 K on the thermal node of every npn13G2 and `.options noopiter` (see the note on the
  slow corner's operating point), with a `.nodeset` on the slave outputs. With this start
  the pad, ctle and drift benches converge at all four corners, 100 °C included. The
  trial at 100 °C that failed with the same start (above) ran on the previous thr_dac,
  and we did not find which of the changes since then made the difference.
- The ctle bench sets its inputs with `alterparam` and runs `reset` before every
  analysis, so each operating point starts from scratch.
- At slow the ctle bench's operating points at large inputs still failed. A DC sweep whose
  first point was the full input failed in dynamic and true gmin stepping and in source
  stepping, and the transient operating point ran for more than 6 minutes before we
  stopped it. Sweeps that stepped out from zero in steps of 50 mV at the pad failed the
  same way part of the way out, and a chain of operating points 35 mV apart at the pad,
  each from the one before, failed at its third point. Raising the sweep's iteration
  limit (itl2) made the first operating point fail, because dynamic gmin stepping uses
  the same limit.
- Transients ended at slow or at typical with the time step too small, each time in
  another HBT (an upper adder input device, a bias diode, a CTLE input device): a slow
  walk through all four levels with 5 ns steps, steps of 1 ns or 20 ps from zero, with
  the trapezoidal or the Gear method. None of them passed at both corners. We take it for the NaN that ngspice recovers from only once a run
  (see the note on the slow corner's operating point), but did not prove it.
- The large-signal figures (compression, Vce and Vbc at ±400 mV, steered share, outer
  level) now come from one short transient for each input level, from a reset circuit: a
  100 ps step from zero, 46 ns of hold and the time step held to 20 ps, as in the drift
  bench. The npn13G2 thermal time constant (rth · cth of the model) is about 5 ns, so the
  readings at the end are static. In trial runs at typical and slow they agreed with DC
  sweeps of the same circuit to 0.1 mV in Vce and Vbc, 0.01 mV in the outer level and
  0.001 percentage points in compression.
- The drift bench runs one operating point for each temperature, from a reset circuit,
  and sends its pulse 100 ps into the transient. It replaced a start from zero supplies
  ramped over 100 ns, which at slow had not settled when the pulse left (main cursor
  198.1 mV against 327.2 mV from an operating point, see the note on the drift at the
  process corners).
- A pulse source that drives nothing but a resistor once put a breakpoint every picosecond
  over the window in which the cursors are read. The bench now holds the step to 1 ps
  with the transient's own maximum step, because the 28 ps steps that ngspice chose
  there gave cursors off by tens of millivolts.

## The bank fault at slow

With bank capacitor C1A left out (`tests/faults/ctle_bank_cap_open.patch`), the ctle bench
found no operating point at slow in the CI run at commit 5cc37c2. Its first op failed
dynamic and true gmin stepping, source stepping and the transient operating point, the ac
run of code 1 gave NaN, and the op of code 2 was still in the transient operating point at
the 30-minute time-out. At typical, 7 of the 10 ops of the same run also failed dynamic
gmin stepping and were saved by source stepping or the transient operating point.

The capacitor is open at DC, and the cap_cmim model is a 55 mΩ resistor in series with
it, so the faulted circuit has the same DC solution as the intact one. Node m1a stays
held at 0 V by RB1A and is not floating. What changes is the matrix and its pivot order.
So the plain start (thermal nodesets of 0 K, `noopiter`, dynamic gmin stepping) was
marginal at 100 °C, and C1A only tipped it. The ten ops of a run are nearly the same
problem, so they converge or fail together.

Attempts, each an op of the ctle deck alone at slow in one ngspice process, on the faulted
netlist unless noted. CPU is ngspice's analysis time.

| Start | Result |
|---|---|
| plain start, intact netlist | dynamic gmin stepping, 1010 iterations, 14 s |
| plain start | dynamic and true gmin and source stepping failed, stopped in the transient operating point after 3.5 CPU min |
| transient operating point alone with a 5 ns supply ramp (`optran 0 0 0 10p 30n 5n`) | NaN message, stopped still in it after about 7 min |
| plain start, every npn13G2 flagged `off` | dynamic gmin stepping failed, stopped |
| plain start with nodesets on the 21 nets of the bias cell and its outputs, from the intact op | dynamic gmin stepping failed, stopped in true gmin stepping |
| plain start with nodesets on all 972 outer nets, from the intact op | dynamic gmin stepping, 2147 iterations, 38 s |
| plain start on the slow models at 27 °C | dynamic gmin stepping, 943 iterations, 10.5 s |
| 951 nodesets from that 27 °C op, plain start | dynamic and true gmin stepping failed, stopped in source stepping |
| the same nodesets, every npn13G2 `off`, direct Newton first | direct Newton and dynamic and true gmin failed, source stepping converged, 4749 iterations, 51 s |
| the same nodesets, source stepping alone | 726 iterations, 36 s |
| the same nodesets, source stepping alone, every npn13G2 `off` | 586 iterations, 6.6 s |

The last one became the bench's start. Nodesets on the intact solution show that a start
near the solution converges, but that solution is not known inside the deck. An op on the
slow models at 27 °C can be solved there, because ngspice starts each npn13G2 junction at
a critical voltage taken from the 27 °C saturation current, which is right at 27 °C.

## Settled start of the ctle bench

Above room temperature the ctle deck solves its first op at 27 °C (`option temp=27`) and
copies every net of the circuit into a parameter that a `.nodeset` reads. It then resets
to the corner's temperature and solves with those nodesets, every npn13G2 flagged `off`
and source stepping alone (`gminsteps=0`). Its own solution then replaces the nodesets, and
every later op of the run (dc sweep, ac of each code, each large-signal transient) starts
the same way. Every control-set option and every `alter` is lost at `reset`, so both are
repeated after each one.

- The net list comes from `scripts/settled_start.tcl` (`make ctle-start`), which walks the
  deck and the leaf netlists and writes `bench/parts/ctle_start.sp`. The supplies, the
  source-held code lines and the code's level shifters are left out, because their state
  follows the code of each run. Net names with brackets (the DAC unit cells) are left
  out too, because `v()` in `.control` cannot read them.
- At 27 °C and below every op keeps the plain start. With the settled start at typical,
  source stepping failed on the intact netlist and the transient operating point that
  took over gave a DC gain of 0.6787 instead of 0.6867. The model's block runs met the
  same at fast (note on the model's ac operating point).

We also tried the large-signal levels as ops from the settled start in place of the four
transients. At slow the run took 114.5 CPU s, against 277 s with the transients on the
same start, and agreed within 0.0004
percentage points in compression and 0.01 mV elsewhere, but the op at one level failed
source stepping and came from the transient operating point. We kept the transients.

## Pivots at room temperature

The settled start left the faulted deck's ops at typical on the plain start, where dynamic
gmin stepping had failed in the CI run. Attempts, op of the faulted deck alone at typical:

| Start | Result |
|---|---|
| plain start, source stepping alone (`gminsteps=0`) | failed, and the transient operating point that took over ended with the two outputs 20 µV apart, 1838 iterations, 22 s |
| plain start with `pivrel=0.1` | dynamic gmin stepping, 675 iterations, 5.5 s |
| plain start with `pivrel=0.1`, at slow | dynamic gmin stepping failed, stopped in true gmin stepping |

Sparse 1.3 takes a pivot once it reaches a thousandth of the largest entry of its column.
The bench now asks for a tenth (`pivrel=0.1`) at every corner, which changes the order in
which the matrix is factored and not the solution. At 100 °C it is not enough alone, so
the settled start stays.

## Runs of the present start

`signoff sim signoff/islenta.toml ctle --corner C` on commit 6c3c0bd, the faulted rows on a
copy with the patch applied and `make netlist` run in it, each in one ngspice process on a
machine shared with other runs:

| Netlist | Corner | Top-code boost (dB) | Ops | CPU s |
|---|---|---|---|---|
| C1A left out | typical | 5.338 | every one by dynamic gmin stepping | 344 |
| C1A left out | slow | 5.204 | the 27 °C op by dynamic gmin stepping, the others from the settled start | 346 |
| C1A left out | slow_cold | 5.217 | every one by dynamic gmin stepping | 390 |
| C1A left out | fast | 5.195 | every one by dynamic gmin stepping | 386 |
| intact | slow | 8.170 | as the faulted run | 345 |
| intact | typical | 8.862 | every one by dynamic gmin stepping | 298 |

Every intact figure at slow and typical equals that of the CI run at commit 5cc37c2 to
the last digit that ngspice prints, and so do the faulted figures at slow_cold and fast.
At typical the faulted boost of codes 1 and 2 reads 5.060 and 1.591 dB, against 5.050 and
1.590 dB in the CI run, whose ops for those codes came from the transient operating point.
Most of each run is now the four large-signal transients.

## The pivot option at a crossed corner

In the CI run at commit 1978189 the bench met ctle_boost at every locked corner in 335 to
378 s, and the faulted bench failed it at every one in 396 to 454 s. At the crossed corner
of fast transistors on wcs passives, 0 °C and 2.625 V (outside CI), the same bench ran
into the 30-minute time-out with 17 failed gmin stepping runs. Its deck with only the
line `.options pivrel=0.1` taken out, run alone, converged without a failed stepping run
and gave 10.22 dB, as at commit 2a7d04c. So the pivot order that carries the faulted deck
loses that crossing. We have not yet found one setting that serves both. Taking the option
only above 27 °C would keep the crossing but would bring back the transient operating
point, and its small errors, to the faulted deck at typical.
