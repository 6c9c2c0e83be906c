# DAC range misses on one mismatch sample at the slow corner

## Symptom

In a 20-sample run of the dac bench at slow (`signoff sim signoff/islenta.toml dac
--corner slow --samples 20`, schematic, commit 1978189), sample 19 gave a range of
299.36 mV against at least 300 mV. The other 19 samples held, and the largest step there
was 2.4931 mV (sample 8). At typical the same samples held both rows, with 301.32 mV on
sample 19 and a largest step of 2.4977 mV on sample 8. The mismatch rows are judged at
typical, so the sign-off does not see the miss at slow.

## Cause

The spread of the LSB is wider than the window that the two rows leave, and the nominal LSB
fell from typical to slow. At slow the LSB of sample 19 was 2.2% below the nominal and that
of sample 8 2.4% above it, mostly from the bias cell's bandgap (0.89% rms of LSB at typical
in a 40-sample draw of the bias with its DAC loads). Sample 19 also carries 1.3 mV of adder
offset, and sample 8 a worst step 1.2% above its LSB. For both rows to hold on these
samples, the nominal LSB at typical had to be at least 2.4222 mV (range of sample 19 at
slow) and at most 2.4192 mV (step of sample 8 at typical), because the nominal LSB at slow
was 0.3% below typical. Part of that fall is the leakage of the current cells' gates on the
reference line (failure note on the DAC range at the fast hot crossing), which takes 0.23%
of the reference at 27 C and 0.51% at slow.

## Fix

The leakage fix of the fast hot crossing (a 40-unit reference diode and a bandgap 4.5%
above zero TC) lifts the nominal LSB at slow to within 0.05% of typical, and the DAC keeps
its devices, so the samples draw the same values as before. The rppd legs keep the typical
LSB at 2.417 mV. Figures on the schematic of the working tree of branch dac:

| Run | Figure |
|---|---|
| typical sample 8, dac bench deck | step 2.4996 mV, LSB 2.4692 mV, range 313.60 mV (584 CPU s) |
| slow sample 19, operating-point deck (codes 0 and 255) | range 300.14 mV, LSB 2.3643 mV |
| slow sample 19, dac bench deck | stopped at 0.73 µs in the supply ramp, "timestep too small" in the slicer's xq12 |

The operating-point deck is the bench's deck for that sample with the supplies and lines
held at DC and the nulling loop closed from the start. On the former design's typical
sample 8 it gave the bench's range to 0.001 mV. Both rows now hold on these two samples,
each by less than 0.2 mV, so the margin is not by design: the bias cell's mismatch still
takes about ±2.5% of the LSB on 20 samples against the ±1.5% that the budget allows for
everything. The whole 20-sample runs at typical and slow with the fix (`make
dac-slow-mismatch`, and the rows in signoff at typical) have not been run. A lasting fix
needs less mismatch in the bandgap and the V_BG/R mirror.
