# DAC bench finds no operating point on some mismatch samples

## Symptom

In a 20-sample mismatch run of the dac bench at the slow corner, three samples stopped
with "Transient op failed, timestep too small" after gmin and source stepping, so the
mismatch rows had no figure there. The nominal run and the other 17 samples converged, and
so did every sample at typical, slow_cold and fast. The first Newton iteration already
reports "The temperature limiting function received NaN" from the npn13G2 self-heating,
and from then on every node of the bias cell is NaN.

## Cause

Not found, but it is not the structure of thr_dac. We ran the bench's circuit with an
operating point alone at slow (`signoff sim --corner slow`, one process):

| Deck | Samples | Operating point fails on |
|---|---|---|
| thr_dac with its thermometer decoder inside, bias loads of rppd | the 20 sign-off samples | 6, 12, 17 |
| thr_dac on decoded lines, the other two DACs as bias loads | the 20 sign-off samples | none |
| the same | samples 30001 to 30008 and 30010 of `--seed 3` | 30010 |

The two decks draw their mismatch in a different order, so the first two rows are no
comparison of one sample. On sample 30010 gmin stepping, true gmin stepping and source
stepping failed, and the transient operating point was still running after six minutes
when we stopped it. The NaN message also appears on every sample that converges, as it
does in the slice, so it is a symptom and not the cause.

## Fix

The dac bench needs no operating point. It starts from zero with `uic`, ramps both
supplies, the clock levels and the signal source's common mode up in 1 µs, and leaves the
circuit 122 µs (16 slots of 2^-17 s) to settle before the first measured slot. The nulling
integrator comes in after 30.5 µs (four slots). The first runs below used slots of 2^-16 s,
eight of them before the first measured slot, and the integrator after two, which gives
the same times.

- With this start all 20 samples of `--seed 3` at slow settle, 30010 among them, with the
  adder output nulled to within 0.03 µV at the end of slot 7.
- The whole bench then runs through all 20 sign-off samples at slow, 6, 12 and 17 among
  them.
- At typical and slow the nominal figures equal those from an operating-point start to
  five digits (range 308.17 and 307.32 mV, LSB 2.4170 and 2.4104 mV).
- A ramp over two slots (30 µs) stopped at 5 µs, with the time step too small in an
  npn13G2 of slicer_ff, on every sample of `--seed 3`.
- vdd is zero at the first sample, so the bench compares each line with half the supply
  at that sample. Dividing the line voltages by the supply stopped the first run with
  "argument out of range for divide".
