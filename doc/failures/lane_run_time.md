# The lane takes over an hour a corner

## Symptom

The first lane on transistors cost 3.0 CPU s a bit of transient and about 95 minutes a
corner in CI, against a budget of 1.5 CPU s a bit and 30 CPU minutes a corner. Each corner
ran two transients (a calibration run and the lane), each from its own operating point.

## Cause

The slice is 14283 equations, from 718 npn13G2 (each with its self-heating node and
internal nodes) and about 1000 sg13_lv devices. ngspice 45 solves them with Sparse 1.3 by
default. Three things made the lane slow:

- The PWL bench clock put four breakpoints in every 62.5 ps period, and half of the time
  steps fell under 1 ps right after them.
- The calibration transient doubled the work and the DAC decoders added 15% of the load.
- Every operating point costs 400 to 1100 CPU s, because ngspice applies each `.ic` and
  `.nodeset` by clearing its row over all equations, at every iteration (see the note on
  the slow corner's operating point).

## Fix

The lane is now one transient a corner from one operating point. The codes and the clock
delay are inputs, the decoders are in the logic, and the slicer's aperture comes from 40
vernier symbols at the start of the same transient, while the slice settles.

The bench clock is a 12 ps trapezoid's Fourier series up to its third harmonic (the fifth
is 1% of the fundamental), two sine sources a side behind the same 50 Ω, pads and board
capacitors. Its 20 to 80% edge is 6.6 ps against 7.2 ps for the PWL clock. Both rest at
zero until the first edge, so the board capacitors charge to the clock's mean.

Runs at typical, schematic netlists, codes 64, 128 and 191, clock delay 59.9 ps,
40 vernier and 88 PRBS symbols (64 compared), one ngspice process each:

| Figure | PWL clock, 2 ps | sine clock, 2 ps | sine, 3 ps | sine, 2 ps, KLU |
|---|---|---|---|---|
| time points | 6944 | 5163 | 3725 | 5166 |
| Newton iterations of the transient | 25357 | 20033 | 16236 | 20145 |
| CPU s a bit | 2.77 | 2.23 | 1.74 | 1.53 |
| aperture (ps from the rising ckd crossing) | −8.43 | −8.47 | −8.46 | −8.47 |
| smallest sub-eye at the sampling instants (mV) | 134.6 | 134.7 | 134.9 | 134.7 |
| sampling instant from the best eye phase (ps) | −0.50 | −0.51 | −0.45 | −0.51 |
| threshold minus centre, lower, middle, upper (% of height) | −0.62, 0.22, 0.75 | −0.61, 0.21, 0.72 | −0.53, 0.16, 0.54 | −0.61, 0.21, 0.72 |
| L1 demultiplexer edge in its bit (%) | 61.27 to 61.94 | 61.28 to 61.93 | 61.41 to 62.02 | 61.28 to 61.93 |
| L2 demultiplexer edge in its bit (%) | 59.84 to 60.32 | 59.86 to 60.32 | 59.88 to 60.34 | 59.86 to 60.32 |
| falling ck4 edge in the line bit (%) | 61.25 to 61.33 | 61.24 to 61.32 | 61.12 to 61.20 | 61.24 to 61.32 |
| latency (UI) | 7.798 | 7.799 | 7.805 | 7.799 |

The column headed 2 or 3 ps gives the largest time step. The sine clock changes no figure
by more than 0.04 ps or 0.1 mV. At 2 ps most steps sat at the limit, so a 3 ps limit cut
the time points by 28%. It moved the sampling instant by 0.06 ps, an edge position by at
most 0.13% of a bit and the centring by at most 0.18% of a sub-eye. A 5 ps limit stopped
with the trapezoidal method, and Gear at 5 ps took as long, rejected a quarter of its
steps and moved the sampling instant by 1.6 ps, so neither is used.

KLU changes no figure, and factors and solves four to five times faster than Sparse, but
its operating point at typical took source stepping after both gmin methods failed. The
CPU times above come from a machine shared with other jobs, so they vary by up to 30%
between identical runs, while the iteration counts do not.

## Full lane

The full lane (40 vernier and 284 PRBS symbols, 648 bits of transient) with the sine
clock and a 3 ps step limit, schematic netlists, codes 64, 128 and 191, clock delay
59.9 ps:

| Figure | typical, Sparse | typical, KLU | slow, Sparse |
|---|---|---|---|
| CPU s a bit of transient | 1.44 | 0.92 | 1.10 |
| transient, CPU s | 932 | 595 | 711 |
| operating point, CPU s | 472 | 477 | 1034 |
| whole run, CPU minutes | 23.5 | 18.1 | 29.1 |
| time points | 9017 | 9010 | 9037 |
| Newton iterations of the transient | 38872 | 38647 | 34771 |

Both typical runs give the same figures to the last printed digit (0 errors in 260
symbols, smallest sub-eye 125.4 mV, latency 7.838 UI). The bench keeps Sparse, because
the KLU operating point reached its solution only by source stepping. The slow run
compared nothing, because ck4 stopped (see the note on ck4 at the slow corner).

With ck4_drv mended, the slow corner compares 260 symbols too. In the CI run at commit
7e3862b, with eight benches on the eight cores, the lane's transient took 1.43 CPU s a bit
at slow and 1.62 to 1.85 at the other corners, and its operating point 382 to 1383 CPU s.
Each lane corner also repeats the model's block runs (about 6 to 17 minutes) before the
training, so a lane corner cost 30 to 45 CPU minutes there, and the whole CI run took 77
minutes. The budget of 1.5 CPU s a bit and 30 CPU minutes a corner is not met under that
load. The next step is a lane that trains on the model bench's corner file, checked
against a fresh fit, in place of repeating the block runs.

The lane now trains on the committed corner file of its corner, which the model bench
checks against a fresh fit, so it no longer repeats the block runs. In the CI run at
commit 5cc37c2, again with eight benches on the eight cores, a lane corner cost 24 to 38
CPU minutes: operating points of 451, 1113, 448 and 482 CPU s and transients of 949,
1107, 1211 and 1165 CPU s (1.46 to 1.87 CPU s a bit) at typical, slow, slow_cold and fast,
and about a minute of training. The transient's cost a bit is 30 to 70% above that on a
lightly loaded machine, and the slow corner's operating point alone takes 18 minutes, so
the budget of 1.5 CPU s a bit and 30 CPU minutes a corner is still not met under CI's load.
The next steps are a cheaper operating point of the whole slice (most of its CPU goes into
ngspice clearing one matrix row for every `.ic` and `.nodeset` node, see the note on the
slow corner's operating point) and the KLU solver for the transient once its operating
point converges with it.

## A committed start

On a host of the same kind with more load, a clean clone of commit 8f8c583 read 2.0 to 2.5
CPU s a bit, its slow lane passed 60 CPU minutes, and the slow headroom and noise benches
reached their 30-minute time-outs. On the working tree of branch ci, with a load of about
15 on the eight cores, the lane's operating point at slow was still in dynamic gmin
stepping after 2100 CPU s and the headroom bench's after 1150 CPU s, when we stopped them.

Every bench that holds the slice at the lane's DC circuit now starts from the node
voltages of the lane's own operating point at its corner (`make slice-start` writes
`bench/parts/slice_start_CORNER.sp` with scripts/slice_start.tcl). Each file gives a
`.nodeset` for all 1303 nets inside the slice and its 718 thermal nodes, and a digest of
the netlists it was made from; a bench takes it only when the digest matches its own
netlists, and otherwise falls back to the plain start and says so. From it a direct Newton
pass converges, with every npn13G2 flagged off above room temperature as in the noise
bench. With Sparse each held node still costs a search of its row at every iteration,
which KLU does about four times faster, so the start runs on KLU, and the transient with
it. Operating points of the lane's DC circuit at slow (schematic, working tree of branch
ci, one process each under the same load):

| Start | Solver | Iterations | CPU s | Largest difference from the plain start |
|---|---|---|---|---|
| plain (latch states, thermal nodes at 0 K, gmin stepping) | Sparse | 3118 | 2574 | reference |
| committed start, direct Newton | Sparse | 18 | 52 | |
| committed start, direct Newton | KLU | 15 | 10.5 | 0.8 mV (a thermal node, 0.8 K) |

The whole lane at slow from the committed start on KLU (`signoff sim`, same tree and
load) took 15 iterations and 11.6 CPU s of operating point and 34199 iterations and 921
CPU s of transient over 9018 time points, 1.42 CPU s a bit, and 983 CPU s (17 minutes of
wall time) in all, training included. It compared 260 symbols with 0 errors, with the
smallest sub-eye 141.7 mV, latency 8.718 UI, ck4 falling at 57.15 to 57.46% of the line
bit and 9.09 pJ/b, as in the README's slow column. Under this load one transient iteration
cost 27 ms, against 24 ms with Sparse and 15 ms with KLU at typical on the lighter load of
the table above, so the saving of KLU does not show in these CPU seconds; the iteration
counts do not depend on the load.

The same deck on Sparse took 18 iterations of operating point and 34313 iterations and
1065 CPU s of transient over 9022 time points. Against the KLU run its CTLE output
differed by at most 49 µV and the three thresholds by at most 0.5 µV; the clocks and
lines differed only on their edges (ck4 by at most 14.6 mV). We compared the waveforms
that the lane's figures are read from, and did not rerun its measurement on the Sparse
run, so equality to the printed digits is not shown.

All four corners' starts are committed now. On the merged netlists the slow start came
from the previous slow start in 15 iterations, fast from the slow start (1995 iterations,
230 CPU s), slow_cold from the plain start (3459 iterations, 986 CPU s) and typical from the
slow_cold start in 20 iterations, after its plain start had run over 20 minutes in gmin
stepping on the loaded machine; after the adder went back to 141 Ω each came from its own
previous start in 13 to 15 iterations.

Each start now holds the lane's operating point at the DAC lines and CTLE code that the
lane trains on its corner's committed file, and records them, so the lane takes it at
every corner and runs on KLU. A lane at other controls takes the plain start and says so,
and a run that fails from the start is repeated from the plain start on the default
solver (note on the lane's stop at typical).

The start files follow the circuit and the committed corner files, so a change of any
cell or level that the slice places, or a refitted corner file, makes them stale, and
`make slice-start` must follow it. That target trains the logic as the lane does, solves
each corner from the corner's previous start, moved to the new controls where they
differ, then from the other corners' starts, and from the plain start only when none
converges.

## Wall clock, not CPU

The CI runs at commits 1978189 and 290437c read 1.25 to 1.47 and 1.96 to 2.66 CPU s a bit.
Those figures, and every CPU figure above, are ngspice's `rusage` times, which are
wall-clock seconds. An RC ladder deck alone on a core read 37.7 s of analysis on 37.7 CPU
s, and a shorter run of it beside a busy loop on the same core 39.3 s on 13.2 CPU s. On a machine with more runs
than cores they include the wait for a core, and the run at 290437c shared the eight
cores with other work. The lane now takes its cost from the kernel's CPU seconds of its
ngspice process, split between operating point and transient in the proportions of
ngspice's times, and prints ngspice's own times as `op_wall_s` and `transient_wall_s`.

The work per bit has not grown. The typical lane on the present netlists (13300 equations,
708 npn13G2 with the flip-flops' master pairs drawn as ten instances a side) took 9442
time points and 40758 Newton iterations for 680 bits, 13.9 points and 59.9 iterations a
bit, against 13.9 and 60.0 for the typical lane on Sparse in the table above (14283
equations, 718 npn13G2). The flip-flop gained 28 devices a slicer where the demultiplexer
and divider latches lost 94 in all, and the 3 ps step limit is unchanged. Device load took
79% of the transient, KLU's factor and solve 12%. What remains is the solver: at 290437c
the lanes at typical and fast ran on Sparse from the plain start, whose factor and solve
cost four to five times KLU's, and they now run on KLU from their starts. The comparison
of the two solvers on one deck is the one above (typical, earlier netlists, the same
figures to the last printed digit), and it was not repeated on the present netlists.

By the kernel's count the lanes on branch h-lane took 0.98 (slow), 1.19 (slow_cold), 1.36
(typical) and 1.59 (fast) CPU s a bit, with a load of 9 to 12 on the eight cores. The CPU
of a transient iteration itself moved with the load, from 17.8 ms in the first pair of
runs to 22.9 ms in the last, and an earlier run of the fast lane took 200 CPU s less in
all. So the fast lane, whose 47291 iterations are the most of the four, meets the budget
only on a lighter load. Device load is about 80% of the transient, so the next saving must
come from fewer device evaluations, which is a change of the circuit or of the model
flags, not of the solver.
