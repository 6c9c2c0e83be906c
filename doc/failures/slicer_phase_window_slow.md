# The outer slicers leave no clock-phase window at slow

## Symptom

The sweep bench (`bench/sweep.tcl`) runs the front end at the lane's trained controls at
five clock phases 0.05 UI apart about the model's set instant, about 127 PRBS7 symbols a
phase without noise. On the schematic netlists of commit 2e626a9 with the corner files of
that commit, slow made 26, 18, 8, 5 and 7 symbol errors from −0.1 to +0.1 UI, so no phase
was error-free, while the model gave a phase window of 0.4099 UI with noise and jitter.
At slow_cold it made 2, 0, 0, 0 and 3, a span of 0.1 UI, against 0.3912 UI.
Every error was an outer slicer after a step between the two outer levels;
the smallest flip-flop output at the level-one instant read 0.3 to 10.7 mV. Runs:
`signoff sim signoff/islenta.toml sweep --corner slow --schematic` (and slow_cold) on a
worktree of commit 2e626a9 with the sweep bench added.

## Why the benches missed it

The model built its eye from the CTLE's pulse at the slicer input, averaged over the
aperture, with the decision band as an offset. Nothing of the adder's settling reached it,
so its window could not close. Each lane runs at one phase, which at slow_cold fell inside
a narrow span.

## Cause

The adder (thr_adder) drives the flip-flop's data pair straight from its 89 Ω loads. Its
16 collectors, the loads and the flip-flop's 10-instance data pair put about 0.2 pF on
each output, near 18 ps, so a full-swing step between the outer levels was not settled
one unit interval later at 100 °C (failure note on the outer slicers at slow).

## Fix

The adder is scaled in impedance: loads of 45 Ω and degeneration of 72 Ω at the same
areas, and tails of 4 mA. The voltage transfer, its gain of 0.52 and its linearity stay,
the output time constant halves, and the three adders draw 12 mA more from vcc. With the
old corner files, slow then made no error at any of the five phases (same bench, main
worktree). The model's transfer run now also writes the middle slicer's transfer from its
input to the flip-flop's data pair, and the model decides on each pulse through that
response, with its delay taken off because the aperture run already holds it. A first fit took the response to the flip-flop's master
with the clock held, which counts the master's tracking as if nothing reset it: slow_cold's
window fell to 0.167 UI and its thresholds sat 12.67% of a sub-eye off. The flip-flop's
own tracking is left to the aperture and band runs, which see it in a running clock. `clock_span` holds the transistor span at every
corner in CI.

## Result

On the present netlists and corner files (`signoff sim bench/sweep_wide.toml` as
`make sweep-wide` runs it, on the working tree of the commit that brought the corner
files, schematic), slow decides every symbol from −0.1375 to +0.1875 UI (single phases added at
those ends) and errs at −0.15 UI (2 errors) and +0.2 UI (1), a noiseless span of 0.325 to
0.35 UI against the model's 0.3094 UI; slow_cold from −0.1 to +0.25 UI, with errors at −0.15 (4) and +0.3 (7),
a span of 0.35 to 0.45 UI against the model's 0.2741 UI. About 127 symbols a phase prove
no low error rate.
