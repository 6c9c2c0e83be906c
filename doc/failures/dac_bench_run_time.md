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
