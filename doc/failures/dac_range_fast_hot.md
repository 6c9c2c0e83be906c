# DAC range below the row at the fast hot crossing

## Symptom

At crossing a of the note on crossed corners (ff, bcs HBT and passives, 100 C, 2.375 V and
1.14 V) the threshold DAC reaches 293.11 mV at its smaller end, against at least 300 mV
for dac_range. Its LSB is 2.299 mV, the largest step 2.304 mV and the DNL 0.002 LSB, so the
DAC is linear and only its scale is low. The figures come from the dac bench's deck, as
signoff wrote it for that crossing, with the supply ramp shortened from 1 µs to 200 ns,
because the bench's own start stops there (note on operating points at the crossed
corners). The same change gives 308.168 mV and 2.4186 mV at typical and 308.453 mV and
2.4211 mV at crossing b, the figures of the unchanged bench there.

## Cause

The LSB follows the transistors more than the passives. Crossing b has the same passives,
temperature and supplies with ss MOS and wcs HBT, and its LSB is 2.419 mV. The largest
step at the locked corners lies between 2.408 and 2.426 mV. We did not find which device
moves the scale at ff and 100 C on the low supplies.

Both DAC rows leave the LSB a window of about 2.353 to 2.5 mV (a range of 300 mV over
127.5 LSB at each end, and the step limit). The locked corners sit near 2.417 mV, and
sample 8 of the typical mismatch run already steps 2.4977 mV (note on the DAC range miss
on one mismatch sample at the slow corner). Raising the scale by the 2.4% that crossing a
needs would put that sample above 2.5 mV.

## Fix

Not made. The block is not changed, since a larger scale breaks dac_step_mismatch at the
locked typical corner. As for the slow mismatch sample, a lasting fix needs a smaller LSB
spread over process and temperature, which the present cells and bias do not give.
