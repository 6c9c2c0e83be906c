# Operating point of a whole slicer does not converge

## Symptom

A deck with one `slicer` (thr_dac, thr_adder and slicer_ff) at typical stopped with
"Dynamic gmin stepping failed", "source stepping failed" and "Transient op failed,
timestep too small". thr_dac with thr_adder converged, and so did thr_dac with
slicer_ff; only the three together failed. With three slicers and clk_rx the deck also
failed with `itl1=1000`, and one attempt ended in a segmentation fault of ngspice.

## Cause

Not found. Newton's first direct attempt and each stepping method start from all nodes
at zero, and the DAC outputs refp and refn sit behind rhigh-biased hv cascodes and
rppd loads with no low-impedance path to a supply. Small changes to the deck (the
input source's value at t = 0) decide whether it converges.

## Fix

These made the single-slicer deck converge in our runs, not every deck:

- `.option itl1=1000` for a DC input, or `.option noopiter`.
- `.nodeset` of the DAC outputs near their working level, for example
  `v(xs.refp)={vdd-0.4225+vth/2}` and `v(xs.refn)={vdd-0.4225-vth/2}` with vth the
  code's threshold. Equal nodeset values for both failed where 2 mV apart succeeded.

The bias cell in the same decks, in place of an ideal 100 µA reference, also failed to
converge at typical (it converged at slow), with `itl1=1000` and with `noopiter`. The
design runs of slicer_ff and clk_rx therefore used a reference current into one unit tail
that reproduces the bias cell's unit tail current at each corner (98.5, 87.9, 89.2 and
110.7 µA at 0.5 V for typical, slow, slow_cold and fast). The lane, noise and headroom
benches, which carry the bias cell, converge with `.ic` on every latch output, as
described in the note on the lane's operating point.
