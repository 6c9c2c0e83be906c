# Model block runs find no AC operating point

## Symptom

The transfer runs of the model (front end with its three slicers, the slicer clock held so
the masters track, the bench transmitter and the channel model ahead of it) found no
operating point at slow. With a `.nodeset` of 0 K on every thermal node and on each slave
latch, dynamic and true gmin stepping and source stepping all failed, and the transient
operating point ran for more than 9 CPU minutes. Later the same happened at typical with
the CTLE bank of wider switches and rhigh in series (attempt 3 of the note on the drift at
the corners): every ac operating point failed dynamic gmin stepping, those of codes 1 and
3 and of the trim code also failed true gmin and source stepping, and the transient
operating point that took over left the front end with almost no gain (the pulse of code 1
peaked at −0.0033 V/V).

## Cause

The transfer runs took the lane's link network, whose 100 nF board capacitors sit at the
transmitter, so the channel model was coupled to the receiver at DC. The channel is a
vector fit whose controlled sources have gains near 1e9 and whose ports are 50 Ω
resistors cancelled by those sources. At DC its far end is open, so it carries no current,
but only through that cancellation. Gmin stepping adds a conductance on every node,
the fit's state nodes included, and upsets it. The drift bench, which has the same front
end and slicers with the board capacitors at the receiver end, converged at every corner
with the plain start.

On attempt 3 at typical, the code 0 deck with its op alone (ngspice, working tree of
branch frontend) failed dynamic gmin stepping as written. With the board capacitors moved
to the receiver end, or with the link network left out, it converged by dynamic gmin
stepping in 517 iterations and 9 CPU s, with the same node voltages to eight digits.

## Fix

The transfer runs put the board capacitors at the receiver end, as the drift bench does,
so the channel rests at 0 V and takes no part in the operating point. A series 100 nF is
0.03 Ω at the grid's first point (50 MHz), so the transfer is the same wherever the
capacitors sit. Every ac and noise run then takes the plain start (thermal nodesets,
slave nodesets, `.options noopiter`) at every process and temperature. This replaces two
earlier starts that worked round the coupled channel:

- at 100 °C on the slow process, nodesets from an op of the same circuit at typical
  process, temperature and supplies, then source stepping alone (about 50 CPU s a code);
  the same source stepping failed at fast, and at the typical process and 100 °C
  (typical_hot of the drift lanes);
- on every other process at 100 °C, the plain start with every pivot held to a tenth of
  its column (`pivrel=0.1`), which carried typical_hot by dynamic gmin stepping in 874
  iterations and 9.9 CPU s, and with which `make drift-corners` on commit 773206f ran both
  fits (383 CPU s at typical_hot).

Other starts tried at typical_hot on the coupled channel, each failing (commit a32069b,
deck of code 0): typical nodesets with source stepping alone, with every npn13G2 flagged
`off`, with direct Newton first, with a first op at 64 °C, and without the 11 nets that
sources hold; the plain start without `pivrel` stopped in true gmin stepping.

## Runs on the present start

CTLE attempt 3, working tree of branch frontend (schematic). Every ac operating point of
the five transfer decks converged by dynamic gmin stepping at every corner, and so did the
noise run:

| Corner | Run | Transfer and noise ops | CPU s |
|---|---|---|---|
| typical | `signoff sim signoff/islenta.toml model` | all by dynamic gmin stepping, every model row met | 534 (whole bench) |
| slow | `blocks::transfer` and `blocks::noise` alone under `signoff sim` | all by dynamic gmin stepping, 837 iterations each | 322 for the five transfer decks, noise 0.904 mV rms |
| slow_cold | `signoff sim signoff/islenta.toml model` | all by dynamic gmin stepping, every model row met | 654 (whole bench) |
| slow | `signoff sim signoff/islenta.toml model` | all by dynamic gmin stepping; every model row met but corner_file_phase, 4.23 ps against the corner file of the former bank | 700 (whole bench) |
| fast | `signoff sim signoff/islenta.toml model` | all by dynamic gmin stepping, every model row met | 542 (whole bench) |

CPU s is the user time of the signoff command on a machine shared with other runs.
The typical process at 100 °C (`make drift-corners`) was not rerun on this start.

## The merged netlists at slow

With the adder's lower degeneration, the flip-flop's larger master pairs and the bias
cell's new bandgap slope merged, the transfer decks at slow failed again (fit of
`bench/drift_lane.toml` at slow, main after the merges). Each deck with its op alone, run by
ngspice outside signoff, one process each:

| Start at slow | code 0 | codes 1 to 3 | trim code | noise |
|---|---|---|---|---|
| plain start, `noopiter` | every method failed | | | |
| plain start, direct Newton first | dynamic gmin converged | code 1: every method failed | | |
| plain start, `noopiter`, `gmin=1e-11 rshunt=1e10` | converged | converged | failed | failed |
| lane's operating point as nodesets, Sparse, direct Newton | | | stopped after 1 CPU min | stopped |
| the same with every npn13G2 flagged off | | | converged | converged |

At typical and at the typical process at 0 °C, on the other hand, the plain start without
`noopiter` failed dynamic gmin stepping, and with it converges.

`blocks::run` now tries the starts in turn and says in its log which failed. The ac and
noise runs above room temperature start first from the lane's committed operating point at
the corner (`bench/parts/slice_start_CORNER.sp`, read whatever netlists it was made from,
because it only guides the start) with every npn13G2 flagged off, then from the plain
start with and without `noopiter`. Everywhere else the plain start with `noopiter` comes
first. This works round the simulator's start of the VBIC junctions at 100 °C, not a weakness
of the circuit.
