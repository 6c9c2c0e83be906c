# Operating point of the whole slice

## Symptom

The first lane deck on transistors stopped before its transient with "Transient op failed"
after gmin and source stepping. Every block bench converged on its own, and a plain `op`
of rx_slice with the clocks held failed at every corner we tried.

## Cause

The slice holds 41 latches (three slicer flip-flops with their internal masters, the
demultiplexer and divider latches), each with a stable state on either side of balance.
Newton's method starts them all at balance, where the loop gain of each latch is above
one, and source stepping drags the self-heating nodes of the npn13G2 devices along with
it. We did not find a stepping schedule that converges at every corner.

## Fix

- Every latch output gets an `.ic` that puts it in one of its states, written by the
  bench from the SPICE levels (`slice::latch_states`), including the master outputs
  inside slicer_ff. A `.nodeset` in its place lets the latches settle at balance.
- `slice::start` adds the thermal `.nodeset` and `noopiter` described in the note on the
  slow corner's operating point, so the same start serves every corner.
- The headroom bench runs 400 ps of transient from that operating point with the clock
  stopped and reads the node voltages at its end. The noise bench, whose ac and noise
  analyses cannot hold an `.ic`, gives those voltages as `.nodeset` to their operating
  points, because a `.nodeset` of the latch states alone left dynamic gmin stepping
  failing at typical.
