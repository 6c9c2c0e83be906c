# Code-stepping transient stops with "Timestep too small" at an edge

## Symptom

The transient dac bench stopped at a code edge with "Timestep too small ... trouble with"
an npn13G2 of the bias cell, the adder or the latch. Small changes to the deck moved the
failure to another code. In one version six of twenty mismatch samples stopped at the
same edge, and at the slow corner edges that switch several unary cells at once failed
whatever the step control.

## Cause

Several causes, each found by removing it:

- Slot and edge times in decimal seconds gave PULSE breakpoints a rounding error apart,
  and the solver tried steps of 1e-17 s between them.
- Minimum-length decoder gates switched in a few picoseconds. With the decoder replaced by
  ideal drivers the same deck ran through.
- Two decoder inputs moving in one edge (the MSB count 13 to 14) made the decoder glitch
  while the edge was being resolved.
- The nulling loop drove the adder input from a slow integrator alone, so every edge threw
  the adder, and the latch behind it, far out of balance until the integrator caught up.
  At the slow corner the edges where two to eight unary cells switch together failed.

Backward Euler with long steps, tighter reltol, looser abstol, KLU, itl4 and breakpoints
ahead of each edge each moved the failure but did not remove it. Nodesets on the bias and
adder nodes made the operating point itself fail.

## Fix

Slot 2^-17 s and edge 2^-30 s, exact in binary. Decoder gates of 1 um length (they are
static, so slow is fine). Both the LSBs and the MSBs follow a Gray code, so each edge moves
one input. The drive follows v(refp,refn) directly and the integrator only trims the
residual offset, so the adder stays near balance through every edge. Gear order 2 with
steps up to a quarter slot, trtol=20, no nodesets.

Slower edges stop the same way. Edges of 2^-21, 2^-24 and 2^-26 s with the default trtol,
and of 2^-22 s with trtol=100, each stopped at the first edge with the time step too small
in `xff.xq12`, while the same decks with 2^-30 s edges ran through. The note on the dac
bench's run time has the runs.
