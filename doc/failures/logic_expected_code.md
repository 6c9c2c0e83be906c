# The threshold search started at an expected code

## Symptom

The first search of an outer slicer began at its trim code ± EXPECT_OUTER (72 codes) and
failed with "no error-free code at the expected code" unless that code lay inside the outer
sub-eye. A smaller launch moves the outer sub-eyes towards zero, so launches well above the
MIN_SPAN boundary failed for want of a good guess. The small-swing case then failed through
the guess, not through its counts. The training also ran at CTLE code 3 whatever the
channel, while the model chose the code for the lane.

On the committed slow corner file at 400 mVppd, the logic bench of the working tree of
branch logic (cycle model, seed 1) trains the lower slicer on the span 80 to 107 and the
upper one on 146 to 172, with trim codes near 127. The old start codes, near 55 and 199,
lie outside both spans, so the old search would have failed there.

## Cause

EXPECT_OUTER was chosen for 800 mVppd, where the outer sub-eyes sit 56 to 85 codes from
the middle. It encodes the swing, which the logic is supposed to measure.

## Fix

- An outer slicer steps outward from its trim code over the whole range and keeps the
  first clean run it meets. A threshold between the middle and an outer level errs on
  every symbol of the nearer inner level, so the first clean run is the outer sub-eye.
  The middle slicer keeps the run around its trim code and is searched last.
- An erroring search code ends its count at its first error, so the codes stepped over
  cost about 10 word clocks each instead of 41.
- A search-only start (CTRL.search) keeps the trim codes and the lock, and the training code
  runs it at every CTLE code after one whole sequence, keeping the code whose smallest span
  is widest.
- EXPECT_OUTER is gone, and "no error-free code" is read from the counts.

After the fix the same bench trained at 800, 600 and 400 mVppd on every committed corner
file (Logic bench, "Results", gives the run and its figures).
