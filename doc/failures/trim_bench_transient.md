# Trim bench: transient and operating point

The trim bench runs one transient a temperature and stops it at the end of every 32 ns
slot, where the control section reads the decisions and sets the DAC lines, the trim
short and the transmitter for the next slot. Three problems stopped it before it gave
a figure.

## Symptoms

- A run stopped with "Timestep too small" and a time step near 1e-22 s, each time in
  the burst after a held-clock stretch in which the middle slicer's decision flipped
  (at typical, 127.76 ns, in the fourth trim step). The time was the same with the
  largest time step at 20, 50 and 200 ps, and with the clock written out in full in
  place of a repeated PWL. The device named changed from run to run (CTLE input pair,
  summer reference pair, flip-flop master, bandgap bank).
- With a running divider clocking the demultiplexer load and `.ic` on its latches, the
  operating point failed at code 144 at typical and the transient stopped at the first
  clock edge at the slow corner.
- At code 128 with no mismatch the bisection read ones in the first slot, where the
  flip-flop starts from its `.ic`, while the same code read zeros after slot 7. A
  noiseless flip-flop near its threshold keeps its previous decision.

## Causes

- The same 40 ns at code 144 ran through with `selft=0`, and with self-heating on when
  the time step was held at 3 ps throughout (192 CPU s for 40 ns). So the failure comes
  from the npn13G2 thermal network after long time steps, at a regenerative flip. We
  did not find the exact mechanism.
- The divider's latches and the demultiplexer's latches with fixed `.ic` stood on both
  sides of the slicer's output in the operating point.
- A decision is biased by the one before it, so a noiseless bisection lands on one
  edge of a small band, set by where it came from.

## Fixes

- `method=gear` and `trtol=1`. With these, typical ran through the trim at every
  temperature and through the reading that had failed with the trapezoidal rule.
- The demultiplexer load keeps its clock held at the divider followers' levels, with
  the first latch of path A transparent and that of path B holding, as in half of every
  8 GHz period. The divider is not placed.
- Every source change steps over a real edge from a PWL altered at the stop. This
  alone did not move the failure, which came at the same instant as with levels
  altered in a step.

- The offset reading bisects the flip twice, once with the decision set to zero and
  once set to one, and prints their mean as the offset and their difference as
  `hysteresis_mv`. The trim itself is the sequencer's algorithm and keeps whatever edge
  the history gives it, as the hardware would without noise.

## Still open

Without mismatch the bench runs through at typical and fast (schematic, deck of commit
559b8ec, `signoff sim --samples 0`). It gives no figure on a mismatch sample yet.

| Corner, no mismatch | Code at the corner / at 0 C | residual_mv | hot_residual_mv | hysteresis_mv |
|---|---|---|---|---|
| typical | 128 / 128 | 0.41 | 0.37 | -0.39 |
| fast | 128 / 128 | 0.43 | 0.39 | -0.38 |
| slow_cold | 128 / 128 | 0.05 | none, no operating point with the devices at 100 C | -1.74 |
| slow | none, no operating point | | | |

- Typical, mismatch samples 1 and 2: the transient stopped with the time step too
  small within 3 ns of the first code change of 64 LSB (at 33.0 and 34.5 ns), in the
  held stretch. Holding ckp low in
  place of high stopped sample 2 at the same place. In sample 2 the operating point
  came only from the transient operating point, after dynamic and true gmin stepping
  and source stepping had failed.
- Slow: the operating point fails with the held demultiplexer clock (dynamic and true
  gmin stepping and source stepping). It converged by dynamic gmin stepping with the
  running divider, whose transient then stopped at the first clock edge.
- Vertices every 10 ps over the first 4 ns of every slot in the clock source held the
  time step down after each code change. Mismatch sample 1 then ran past 34.5 ns but
  stopped the same way at 203.4 ns, 11.4 ns into the seventh slot, and a slot cost
  about 30 CPU s in place of 10. The bench does not keep them.
- Cost: with `trtol=1` the run without mismatch at typical (three operating points, 54
  slots) took 820 s on one thread against the 2 minutes aimed at a sample, so 20
  samples at four corners do not fit in CI.
