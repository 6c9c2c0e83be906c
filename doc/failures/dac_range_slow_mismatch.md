# DAC range misses on one mismatch sample at the slow corner

## Symptom

In a 20-sample run of the dac bench at slow (`signoff sim signoff/islenta.toml dac
--corner slow --samples 20`), sample 19 gives a range of 299.36 mV against at least
300 mV. The other 19 samples hold, and the largest step there is 2.4931 mV (sample 8). At
typical the same samples hold both rows, with 301.32 mV on sample 19 and a largest step of
2.4977 mV on sample 8. The mismatch rows are judged at typical, so the sign-off does not
see the miss at slow.

## Cause

The spread of the LSB is wider than the window that the two rows leave. At slow the LSB of
sample 19 is 2.2% below the nominal and that of sample 8 is 2.4% above it, mostly from the
bias cell's bandgap (0.89% rms of LSB at typical in a 40-sample draw of the bias with its
DAC loads). Sample 19 also carries 1.3 mV of adder offset, and sample 8 a worst step 1.2%
above its LSB. For both rows to hold on these samples at typical and at slow, the nominal
LSB at typical would have to be at least 2.4222 mV (range of sample 19 at slow) and at most
2.4192 mV (step of sample 8 at typical), so no length of RP and RN meets both. The
architecture budgets the whole LSB spread at ±1.5%, and the bandgap alone takes ±2% on
these samples.

## Fix

Not made. We left RP and RN at the length that the design gives (nominal LSB 2.417 mV at
typical) rather than fit it to these samples. A lasting fix needs a smaller LSB spread from
the bias cell, or a smaller worst step, for example current cells of four times the area
for half the step sigma, with the nominal LSB raised to use the margin.
