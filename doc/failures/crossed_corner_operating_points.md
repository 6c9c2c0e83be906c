# Operating points at the crossed corners

## Symptom

On the present netlists three block benches stopped in the simulator at the crossed
corners of the note on crossed corners, as they had on the netlists before the CTLE's
parallel load:

- clock_path at crossing b (ss, wcs HBT, bcs passives, 100 C, low supplies). Dynamic
  gmin stepping failed, and true gmin stepping was still running after 5 CPU minutes
  when we stopped it.
- ctle at crossing a (ff, bcs, 100 C, low supplies). The first operating point (code 3)
  and the DC sweep converged. The operating point for the AC run at code 0 failed in
  dynamic and true gmin stepping and in source stepping, and we stopped the run in the
  transient operating point after 3.5 CPU minutes in all.
- dac at crossing a. The start-up transient from `uic` stopped at 172.6 ns, with vcc near
  0.41 V, on "timestep too small" in `xff.xq12` of slicer_ff.

## Cause

All three are at 100 C, and we take them for the npn13G2 start that the note on the slow
corner's operating point describes, but did not prove it. What we found for each bench:

- The clock path has an operating point at crossing b. The same deck started from the
  node voltages of its own circuit at typical, with the latches held by the same `.ic`,
  converges in source stepping.
- In the ctle bench the operating point at code 0 also fails when it is the first analysis
  of a fresh run, so it does not depend on the runs before it. Code 0 differs from code 3
  only in the bank switches. Starting from the bias cell's node voltages at code 3 of the
  same crossing, it converged in dynamic gmin stepping (1853 iterations). The other
  starts we tried failed (table below).
- In the dac bench the stop depends on the ramp, not on the circuit's settled state. At
  crossing a a ramp of 200 ns ran through, while 300 ns, 1 µs and 5 µs stopped in the same
  device.
  At typical and at crossing b the 200 ns ramp gives the figures of the unchanged bench to
  five digits.

| ctle at crossing a, start tried | Result |
|---|---|
| code 0 as the only analysis, present start | every stepping method failed |
| the same with `.nodeset` on the three lvl_up latches | dynamic gmin stepping failed |
| the same with `gminsteps=0` (source stepping only) | source stepping failed |
| the same with `.nodeset` on every bias-cell node from the code 3 solution | converged |
| whole bench, 16 bias-cell nodes from the first operating point as `.nodeset` after it | codes 0 and 1 converged (boost 1.69 and 5.14 dB), code 2 failed every method |
| the same nodesets from typical values, also on the first operating point | first operating point failed dynamic gmin stepping |
| whole bench, the 16 nodes with vtail, ctap, the CTLE and summer nodes after the first operating point | the DC sweep's operating point failed dynamic gmin stepping |
| whole bench, every bias-cell node of the converged single run above, after the first operating point | code 0 failed dynamic gmin stepping |

## Fix

- Clock path, mended. Above 27 C the bench now solves its circuit at the typical process,
  27 C and the nominal supplies first, and starts the corner's transient from those node
  voltages as `.nodeset` lines with `gminsteps=0`. The latch nodes keep their `.ic`. At
  crossing b it converged (80 CPU s for the typical start, 117 CPU s for the operating
  point). At crossing a, where the plain start converges, this start failed in source
  stepping and in the transient operating point (137 CPU s). Dynamic gmin stepping from
  the same nodesets, in place of source stepping, failed at crossing b. The bench
  therefore falls back to the plain start when the typical start's operating point fails.
  The figures at typical, where the start is unchanged, and at slow are in the note on
  crossed corners.
- ctle, not mended by any start above. Commit 1978189 carried crossing a with the settled
  start of the note on the front-end benches and a pivot option (`pivrel=0.1`). The pivot
  option has since been removed, because it lost crossing c, and the bench without it was
  not rerun at crossing a.
- dac, not mended. A 200 ns ramp is no more certain than 1 µs, because 300 ns and 5 µs
  stopped, so the bench keeps the ramp that carries the 20 mismatch samples at slow. The
  200 ns run at crossing a gives a range below the row (note on the DAC range at the fast
  hot crossing).
