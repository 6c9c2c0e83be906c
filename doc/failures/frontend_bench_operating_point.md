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

- Every front-end bench starts its operating points as the slice does: a `.nodeset` of
  0 K on the thermal node of every npn13G2 and `.options noopiter` (see the note on the
  slow corner's operating point), with a `.nodeset` on the slave outputs. With this start
  the pad, ctle and drift benches converge at all four corners, 100 °C included. The
  trial at 100 °C that failed with the same start (above) ran on the previous thr_dac,
  and we did not find which of the changes since then made the difference.
- The ctle bench sets its inputs with `alterparam` and runs `reset` before every
  analysis, so each operating point starts from scratch.
- At slow the ctle bench's operating points at large inputs still failed. A DC sweep whose
  first point was the full input failed in dynamic and true gmin stepping and in source
  stepping, and the transient operating point ran for more than 6 minutes before we
  stopped it. Sweeps that stepped out from zero in steps of 50 mV at the pad failed the
  same way part of the way out, and a chain of operating points 35 mV apart at the pad,
  each from the one before, failed at its third point. Raising the sweep's iteration
  limit (itl2) made the first operating point fail, because dynamic gmin stepping uses
  the same limit.
- Transients ended at slow or at typical with the time step too small, each time in
  another HBT (an upper adder input device, a bias diode, a CTLE input device): a slow
  walk through all four levels with 5 ns steps, steps of 1 ns or 20 ps from zero, with
  the trapezoidal or the Gear method. None of them passed at both corners. We take it for the NaN that ngspice recovers from only once a run
  (see the note on the slow corner's operating point), but did not prove it.
- The large-signal figures (compression, Vce and Vbc at ±400 mV, steered share, outer
  level) now come from one short transient for each input level, from a reset circuit: a
  100 ps step from zero, 46 ns of hold and the time step held to 20 ps, as in the drift
  bench. The npn13G2 thermal time constant (rth · cth of the model) is about 5 ns, so the
  readings at the end are static. In trial runs at typical and slow they agreed with DC
  sweeps of the same circuit to 0.1 mV in Vce and Vbc, 0.01 mV in the outer level and
  0.001 percentage points in compression.
- The drift bench runs one operating point for each temperature, from a reset circuit,
  and sends its pulse 100 ps into the transient. It replaced a start from zero supplies
  ramped over 100 ns, which at slow had not settled when the pulse left (main cursor
  198.1 mV against 327.2 mV from an operating point, see the note on the drift at the
  process corners).
- A pulse source that drives nothing but a resistor once put a breakpoint every picosecond
  over the window in which the cursors are read. The bench now holds the step to 1 ps
  with the transient's own maximum step, because the 28 ps steps that ngspice chose
  there gave cursors off by tens of millivolts.
