# The clock-phase window at slow

## No error-free phase: the adder's settling

On the schematic netlists of commit 2e626a9 the sweep bench (`bench/sweep.tcl`, five phases
0.05 UI apart about the model's set instant, about 127 PRBS7 symbols a phase without noise)
found no error-free phase at slow (26, 18, 8, 5 and 7 symbol errors from −0.1 to +0.1 UI)
and a span of 0.1 UI at slow_cold, while the model gave 0.41 and 0.39 UI. Every error was
an outer slicer after a step between the two outer levels.

The adder (thr_adder) drives the flip-flop's data pair straight from its loads, about
0.2 pF on each output behind 89 Ω, near 18 ps, so a full-swing step between the outer levels
had not settled one unit interval later at 100 °C. The model saw nothing of the adder, so
its window could not close, and each lane runs at one phase.

Fix: the adder was scaled in impedance (loads of 45 Ω, degeneration of 72 Ω, tails of
4 mA), which halves the output time constant at the same gain, and the model decides on
each pulse through the middle slicer's own transfer to the flip-flop's data pair.
`clock_span` holds the transistor span at every corner in CI.

## Window under 0.2 UI at 1e-12 after the DAC repair

Halving thr_dac's resistors and doubling its currents (commit a6aa9c3) moved slow's training
from CTLE code 1 to code 2. The clock_span row, five phases within ±0.1 UI, can show at most
0.2 UI and bounds no window at 1e-12, and the wide sweep was not rerun, so the loss went
unseen. `make sweep-bound` (commit 566f0fa, schematic, slow, code 2 at lines 53, 128, 202,
126 or 127 symbols a phase) found the first errors at −0.1125 and +0.175 UI with the
transmitter's 12 ps edges read from 20 to 80%, a bound of 0.1867 UI on the window at a
1e-12 estimate once 2 × 6.3 × 0.5 ps of jitter tails are taken off (project row
phase_bound, at least 0.2 UI). Read from 0 to 100% they fell at −0.125 and +0.2 UI, 0.2242
UI. The model's phase_window gave 0.2624 UI.

Cause: the training program scored code 1 at 46 and code 2 at 47 codes of smallest span on
the slow corner file (47 and 46 on the file before the repair) and took the higher code.
Each span's ends are found to a code, so a one-code lead is below the count's resolution,
and the choice flipped on it. Code 2's extra boost costs about 0.025 UI of window at the
early edge under both readings, and 0.0125 UI at the late edge read from 20 to 80%.

Fix: a code must now widen the smallest span by more than two codes to win over a code of
less boost, among the codes whose search passed (logic/sw/train.c). Slow trains code 1 at
lines 63, 127, 188, as the model's own eye prefers; no other corner file changes its code at
800 mVppd. The circuit is unchanged, so the DAC rows keep their figures.

Result: `make sweep-bound` on the commit that brought the fix (same bench, code 1): first
errors at −0.1375 and +0.1875 UI read 20 to 80%, 0.2242 UI, met; at −0.15 and +0.2 UI read
0 to 100%, 0.2492 UI, met. About 127 symbols a phase prove no low error rate.
