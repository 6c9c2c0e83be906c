# The dac bench costs six CPU minutes a run

## Symptom

One run of the dac bench cost 360 to 420 CPU s in CI, so its 24 runs (four corners and 20
mismatch samples at typical) took about 9000 CPU s of a CI run that must end within an
hour on eight cores. The model's run of the DAC lines (`blocks::dac`, one operating point
for all lines low and one for each line alone) cost six CPU minutes at slow in CI.

## Cause

We counted time points and Newton iterations with `rusage` on the bench's first 70 slots
at typical. There were 36 time points a slot and 3.8 iterations a point, and loading the
devices took 84% of the time. The slot length barely matters, because nearly every time
point follows an edge:

- At each breakpoint ngspice restarts the step at a tenth of the step before it, and the
  step can at most double from one point to the next. A 1 ns edge leaves a step near
  0.1 ns at its end, and 15 doublings follow before the step reaches 2 µs.
- Before that, truncation error on the first few nanoseconds of settling held the step
  near 0.3 ns for the first 4 ns after each edge.

After a unary edge the threshold still differs from its final value by 2.4 µV at 1.9 µs,
0.8 µV at 3.8 µs and less than 0.03 µV from 7.6 µs on.

The model's run restarted gmin stepping from nothing at each of its 20 operating points.

## Fix

The fix is partial. The bench now holds each code for 2^-17 s, keeps 122 µs (16 slots)
for start-up, and runs with `trtol=20`, which takes about 72% of the former Newton
iterations. The model's run solves one operating point with every line low and then
steps the lines in a transient on the same 2^-17 s slots, each line high alone in its own
slot.

First 70 slots at typical, with eight slots for start-up, against the former bench (slot
2^-16 s, largest step 2^-19 s, default `trtol`), schematic netlists, one ngspice process
each. The last column is the largest difference over slots 9 to 70:

| Slot (s) | Largest step (s) | trtol | Time points | Iterations | Difference at a slot's end |
|---|---|---|---|---|---|
| 2^-16 | 2^-19 | 7 | 2547 | 9716 | reference |
| 2^-18 | 2^-19 | 7 | 2127 | 8862 | 0.76 µV |
| 2^-18 | 2^-19 | 100 | 1424 | 5074 | 0.74 µV |
| 2^-17 | 2^-17 | 100 | 1479 | 5203 | 0.47 µV |

Whole runs, schematic netlists, one process each. The machine was shared, and one Newton
iteration cost between 5 and 12 ms depending on its load, so the iteration count is the
fairer measure of the two benches:

| Run | Slot (s) | trtol | Time points | Iterations | CPU s | range_mv | step_mv |
|---|---|---|---|---|---|---|---|
| typical | 2^-16 | 7 | 10704 | 39488 | 359 | 308.16776 | 2.418588 |
| typical | 2^-17 | 100 | 6966 | 22583 | 181 | 308.16778 | 2.418600 |
| typical | 2^-17 | 20 | 8012 | 28379 | 202 | 308.16776 | 2.418610 |
| slow | 2^-16 | 7 | 10746 | 39209 | 389 | 307.32411 | 2.412611 |
| slow | 2^-17 | 7 | 9601 | 36905 | 389 | 307.32401 | 2.412634 |
| slow | 2^-17 | 20 | 8074 | 29175 | 321 | 307.32401 | 2.412626 |
| typical, sample 8 | 2^-16 | 7 | 10734 | 39650 | 317 | 313.37196 | 2.497695 |
| typical, sample 8 | 2^-17 | 20 | 8005 | 28354 | 339 | 313.37196 | 2.497695 |
| typical, sample 19 | 2^-16 | 7 | 10750 | 39524 | 348 | 301.31588 | 2.412815 |
| typical, sample 19 | 2^-17 | 20 | 8004 | 28317 | 341 | 301.31589 | 2.412823 |

At typical every figure the bench prints (range, step, LSB, DNL and the 19 line weights)
moves by at most 0.03 µV between the first and the third row.

All 20 mismatch samples at typical ran through with the new bench, in 28044 to 28552
iterations each (samples 1 to 3 under `signoff sim`, the others from its deck for sample 1
with the seed changed). The largest step is 2.49770 mV (sample 8) and the smallest range
301.3159 mV (sample 19), as with the former bench. The nominal runs at slow_cold and fast
gave 309.1579 and 306.8291 mV of range and steps of 2.426357 and 2.408247 mV.

With 2^-17 s slots, steps of at most a quarter slot and `trtol=100`, the threshold at the
end of every slot at typical lies within 0.04 µV of the former bench's over its first 70
slots.

The looser settings that would have cut more did not run through:

- `trtol=100` stopped at slow with "timestep too small" in `xff.xq12`, at 0.16 µs in the
  supply ramp. With the ramp in 32 steps it stopped at 358.6 µs, at a code edge. KLU,
  `gmin=1e-11` and `rshunt=1e12` moved the stop or left it where it was.
- `trtol` of 1000 and more stopped at typical at 0.32 µs, in the supply ramp.
- Slower edges, which would restart the step larger, stopped at typical. Edges of 2^-21,
  2^-24 and 2^-26 s with the default `trtol`, and of 2^-22 s with `trtol=100`, stopped at
  the first edge. Edges of 2^-21 s with `trtol=100` stopped at 0.7 µs, in the supply ramp.
- An `option trtol=` in the control block after a `stop when` and `resume` did not change
  the step count.

Every stop names `xff.xq12` and follows the message that the temperature limiting
function received NaN, also in the supply ramp where the slicer carries no signal. We did
not find where the NaN first appears.

The model's DAC run, with the lane's schematic netlists, one process, on the shared machine
(its load varied between these runs):

| Corner | 20 operating points | One operating point and a transient |
|---|---|---|
| typical | 82 CPU s | 47 CPU s |
| slow | 72 CPU s | 58 CPU s |

Every threshold of the transient equals that of the operating points to the seven digits
the run writes (0.1 µV).

A cheaper dac bench needs the stop on NaN found and removed first, because every setting
that cut the iterations further stopped on it at some corner.

## Circuit size

With 2.4 pF in the reference filter the time points still follow each edge, so we looked
at the cost of one Newton iteration instead. Loading the devices takes 80% of it, and most
of the devices were in the other two DACs: 2 × 199 PSP transistors that only load idac1
and idac2, against 199 in the measured DAC. The bias cell's three outputs share nothing
but their PMOS gate line, so each of idac1 and idac2 is now loaded by the only DC path of
a thr_dac input, its four-transistor reference stack, and the rest of those two DACs is
left out. The transient also runs on KLU, which factors the matrix in half the time.

First 70 slots at typical (schematic, working tree of branch ci), one process each on a
machine with a load of about 15 on its 8 cores; the last column is the largest difference
of the threshold over slots 17 to 70:

| Deck | Iterations | Time points | CPU s | Difference |
|---|---|---|---|---|
| three DACs | 6236 | 1794 | 82.4 | reference |
| other DACs left open | 6219 | 1793 | 38.8 | 0.013 µV |
| reference stacks as loads | 6246 | 1795 | 43.5 | 0.013 µV |
| the same on KLU | 6246 | 1795 | 29.9 | 0.019 µV |
| the same, steps up to a whole slot | 6061 | 1696 | 36.2 | 0.17 µV |

The first 16 slots of start-up take 126 time points. Every slot after them takes about
27, nearly all of them the doubling after an edge, so a whole slot as the largest step
saved only 5% and moved the threshold by 0.17 µV; it is not used.

Whole runs at typical under the same load, `signoff sim` decks run alone by ngspice:

| Deck | Iterations | Time points | CPU s | range_mv | step_mv |
|---|---|---|---|---|---|
| three DACs (commit cef7dd0) | 28159 | 8297 | 359 | 308.1677604 | 2.4185958 |
| reference stacks, KLU | 28200 | 8298 | 149 | 308.1677690 | 2.4186062 |

Every printed figure (range, step, LSB, DNL and the 19 line weights) moved by at most
0.014 µV. A run costs 42% of what it did, about 85 CPU s on a lightly loaded host, so the
60 CPU s aimed at is not reached. We did not rerun the 20 mismatch samples. The
deck now places fewer devices, so each fixed-seed sample may draw other mismatch values
than with the former deck, and the sample figures in the README are those of the former
deck until the next CI run.

## Settling with the 2.4 pF filter

With the 2.4 pF reference filter and the 40-unit reference diode the bench still costs 103
to 132 CPU s a run on the shared host (four corners, schematic, branch h-dac), so the 75
CPU s aimed at in CI are not reached. We read the threshold after edges in the first 66
slots at typical (the bench's deck with its tran cut there, schematic, branch h-dac), at
the time points themselves:

| After | 10 ns | 30 ns | 100 ns | 0.3 to 0.4 µs | 0.75 to 0.9 µs | 1.5 to 1.8 µs |
|---|---|---|---|---|---|---|
| b0 rising | 69 µV | 10 µV | −1.4 µV | −0.26 µV | −0.11 µV | −0.006 µV |
| b3 rising | 282 µV | 14 µV | −11 µV | −4.2 µV | −0.47 µV | 0.09 µV |
| u0 rising | 468 µV | 71 µV | −38 µV | −3.9 µV | −1.2 µV | −0.15 µV |

The reference filter (τ 1.5 ns) has settled after 30 ns, and the nulling loop has brought
the adder output within 0.1 µV of zero after 0.3 µs. The tail is the current-source gate
line, which moves by about 8 µV on a unary edge and recovers with a time constant near 0.4
µs. A slot of 1 to 2 µs would do for the figures, but the slot length hardly sets the
cost: a slot of 2^-19 s with steps of at most a quarter slot took 5% fewer iterations over
the first 66 slots (5534 against 5851) and moved the thresholds by at most 0.16 µV. The
time points per slot are fixed by the doubling back up from the edge, about 25 a slot
whatever its length.

A cheaper run needs slower edges, so that the step after an edge starts large. Every
attempt stopped with the time step too small, also after the start was mended:

- Edges of 2^-24 s and 2^-26 s stopped at the first line edge (u0 near 0.36 V), with
  2^-19 s slots and with backward Euler. Edges of 2^-28 s stopped at slot 50. Edges of
  2^-29 s ran, and saved 3% of the iterations.
- With edges of 2^-26 s, a deck of bias and DAC alone ran through the first line edge, and
  so did bias, DAC and adder with a fixed input. Adding either the flip-flop or the nulling
  loop brought the stop back, with and without the HBT self-heating and on either solver.
- trtol=100 stopped at 0.16 µs in the supply ramp at typical. Without the HBT self-heating
  it ran through the start.

The edges of 2^-24 s and trtol=100 stopped in the same places with the 1 TΩ node shunts
of the mended start. We did not find the element that fails to converge. The name in the message follows the
first VBIC instance whose convergence check fails, and it changed with the deck.
