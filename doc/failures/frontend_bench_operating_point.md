# Front-end benches with the slicers as load

## Symptom

Once the pad, ctle and drift benches carried the real next stage (three thr_adder with
their thr_dac and slicer_ff), they stopped converging:

- In the ctle bench the first operating point converged, and every later one (an `op`
  after `alter`, or the first point of a DC sweep) failed through gmin and source stepping
  into a transient operating point that gave up with the time step too small. Each failed
  operating point took several CPU minutes, and one run reached the 30-minute time-out.
- A `.nodeset` on the slave outputs made the first operating point converge and every
  later one fail.
- With the channel model in the circuit, the operating point at 0 °C on the typical
  process fell into a false state with the CTLE off and ctap at 1.01 V. The same deck with
  the channel replaced by two 1 Ω resistors converged.
- At 100 °C on the typical process, no operating point was found for the drift bench's
  circuit at all, with `.options noopiter` and a `.nodeset` of 0 K on every npn13G2
  thermal node, or without them.

## Cause

We did not find the device that fails first. What the runs show:

- ngspice 45 starts a later operating point from the state that the one before it left,
  and from there gmin stepping fails. An operating point from a reset circuit converges
  as the first one did.
- Gmin stepping adds a conductance on every node, including the state nodes of the
  channel's vector fit, whose controlled sources have gains near 1e9, so its steps do
  not lead back to the solution.
- At 100 °C the thr_dac and thr_adder alone fail as well (the note on the slow corner's
  operating point has the table of partial decks).

## Fix

- The ctle bench sets its inputs with `alterparam` and runs `reset` before every
  analysis, so each operating point starts from scratch. It uses `.options noopiter`.
  This converges at typical, slow_cold and fast. At slow (100 °C) its operating points
  still fail, so the ctle bench gives no figure there. This is open.
- The drift bench uses no operating point at all. Each of its two runs starts from zero
  with `uic` while the supplies ramp over 100 ns, and the pulse leaves the transmitter at
  300 ns, when the output has settled to within 1 µV. The board capacitors sit at the
  receiver end of the channel and start charged to the pads' common mode, so no node needs
  the 60 µs time constant of the couplings to settle. A pulse source that drives nothing
  but a resistor puts a breakpoint every picosecond over the window in which the cursors
  are read, because the 28 ps steps that ngspice chose there gave cursors off by tens of
  millivolts.
- The pad bench converges at every corner as it is.
