# Alignment locked with two lines of the lower slicer swapped

## Symptom

With out[1] and out[2] exchanged, the checker still locked in align, and the fault showed
only later as a failed search. The checker test run on the earlier RTL locked with that
pair swapped. On a copy of the present RTL with the bubble limit taken out, the
swapped_lines case locked at its first trial and failed in the search of slicer 0 with "no
error-free code at the expected code".

The logic bench had not caught this, because its swapped-lines case exchanged out[4s+1]
and out[4s+2] in every slicer, which the middle slicer's MSB errors refuse on their own.

## Cause

The lock trial looked at the middle slicer's MSB stream only. out[1] and out[2] belong
to the lower slicer, so the MSB stream stayed a clean PRBS7 at every shift.

## Fix

During a lock trial the checker also counts bubbles, symbols whose three bits are not a
thermometer code (t0 < t1 or t1 < t2), and refuses the lock above 8 in the trial's 512
symbols. With the outer thresholds at their expected codes a healthy slice gives none,
because a bubble needs two slicers to disagree by more than a level step. One swapped pair
of an outer slicer gives 32 to 34 in every trial on noiseless PRBS7. The last trial's
errors, ones and bubbles can be read in TRIAL.

The bench now has both cases. swapped_lines exchanges out[1] and out[2] alone and must end
in "no lock", and swapped_lines_every_slicer keeps the earlier swap. On the synthetic
typical corner each of the 78 trials of swapped_lines had an error-free MSB stream and 32
or 33 bubbles.
