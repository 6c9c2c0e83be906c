# No operating point at the slow corner

## Symptom

At the slow corner (ss, 2.375 V, 100 °C) the lane, headroom and noise benches find no
operating point: dynamic and true gmin stepping, source stepping and the transient
operating point all fail, and every node ends as NaN. The same decks converge at typical,
slow_cold and fast. slow and slow_cold share models and supplies and differ only in
temperature.

## Cause

Numerical, in the electrothermal solution of the npn13G2 (VBIC with self-heating) at
100 °C. The circuit has a valid operating point there: a thr_dac driving a thr_adder,
ramped from zero supplies with `uic` over 40 µs, settles within 1.3 mV of the solution
that an operating point finds with self-heating switched off. We did not find which
device produces the first NaN.

Runs of partial slices at slow, each one single-threaded process:

| Deck | slow | slow_cold | slow, `selft=0` |
|---|---|---|---|
| bias cell with its loads | converges | not run | not run |
| bias, rx_term, ctle, lvl_up | converges | not run | not run |
| thr_dac driving thr_adder, ideal bias | fails | converges | converges |
| one slicer, ideal bias | fails | converges | not run |
| bias, clk_rx, both div2, ck4_drv | fails | converges | converges |
| bias, three demux2, four cml2cmos | fails | not run | not run |
| whole slice (lane calibration deck) | fails | converges | converges |

On the thr_dac and thr_adder deck, `.nodeset` at the solution, `noopiter`,
`gmin=1e-10` and `rshunt=1e9` each still fail. Switching self-heating off changes the
model, so it is no fix for sign-off.

## Fix

Not in the benches yet. One run points the way. On the clock-path deck at slow, the node
voltages of an operating point with `selft=0` (386 nodes, internal nodes included), given
as `.nodeset` to the run with self-heating on, let source stepping converge in 17 s, where
the same deck without them fails. The next step is that two-pass operating point in the
slice benches, checked at every corner. Until then the rows at slow stand in
`signoff/pending`.
