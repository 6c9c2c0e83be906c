# No operating point in the drift bench

## Symptom

In the CI run of the drift bench, slow and slow_cold printed no drift_pct. At slow the
log ended with "Transient op failed, timestep too small" and "The operating point could
not be simulated successfully". The bench sets both temperatures itself, so slow_cold
runs the same circuit as slow. The former deck at slow_cold, with code 2 at 100 °C as its
only analysis, failed dynamic gmin stepping as slow did.

Rerun at slow on commit a397db8 (`signoff sim signoff/islenta.toml drift --corner slow`,
schematic), the ops of code 1 at 0 and 100 °C and of code 2 at 0 °C converged by dynamic
gmin stepping. The op of code 2 at 100 °C failed dynamic gmin stepping, with the OSDI
resistors warning of voltages beyond their vmax, and the run was still in true gmin
stepping after 8 CPU minutes in all, when we stopped it.

## Cause

- The DC circuit does not depend on the CTLE code, because the bank hangs on capacitors.
  The code moves only the switch gates and the level shifters, and codes 1 and 2 reach
  the same node voltages at 100 °C. The failure at code 2 therefore comes from the path
  that gmin stepping takes, not from the circuit.
- ngspice starts every npn13G2 junction at a critical voltage taken from the 27 °C
  saturation current (note on the slow corner's operating point). Gmin stepping from
  that start converged or failed on the order of the matrix alone. Dynamic and true gmin
  stepping also failed at 0 °C at fast, in the bench, and at typical, in a deck of the
  same circuit with more parameter lines, and source stepping then converged in both.

## Fix

Every op of the bench is now found by source stepping alone (`gminsteps=0`, with the
direct Newton pass still skipped). At zero supply the solution is exact, and each step
starts from the converged step before it, so no junction starts from the critical
voltage. At 100 °C every npn13G2 is also flagged `off`, so the zero-supply step starts
with its junctions at zero. The list of devices is `bench/parts/drift_npn.sp`, written by
`scripts/npn_devices.tcl` (`make drift-npn`).

- At 0 °C the flags are left out. With them, source stepping failed at typical for every
  code, and the transient op that took over settled in a false state with the CTLE off
  and ctap at 1.05 V.
- A `.nodeset` acts only in the zero-supply step of source stepping, and from there the
  middle slave settled at its balance point at typical and 100 °C. The slaves now hold
  their state by `.ic`.
- Time steps are held to 2 ps instead of 1 ps, and the transient ends at 1.3 ns. At slow
  and code 1, 2 ps moved the main cursor by 0.06 mV and its drift by 0.014 points.

## Attempts that did not hold

| Start at 0 °C and 100 °C | Result |
|---|---|
| later ops from the `.nodeset` of every net of an op already solved, npn13G2 `off`, direct Newton | failed at typical and 0 °C from the op of the same temperature, fell back to gmin stepping |
| source stepping with every npn13G2 `off`, at both temperatures | typical at 0 °C: source stepping failed, false state from the transient op |
| device bypass (`bypass=1`) to cheapen the transient | same time points, iterations and figures |

## Runs

The drift bench with this start, schematic, `signoff sim signoff/islenta.toml drift
--corner C --samples 0 -j 1`, working tree of branch h-drift, one ngspice process on a
machine shared with other runs. CPU s is the user time of the command.

| Corner | code 1 | code 2 | code 3 | drift_pct | CPU s |
|---|---|---|---|---|---|
| typical | +0.94% | +0.61% | +0.30% | +0.94% | 254 |
| slow | +0.82% | +0.40% | +0.15% | +0.82% | 254 |
| slow_cold | +0.82% | +0.40% | +0.15% | +0.82% | 272 |
| fast | +0.84% | +0.50% | +0.24% | +0.84% | 434 |

gain_drift is met at every corner, with 0.06 points to spare at typical and code 1. Every
op converged by source stepping, and no stepping method failed. ngspice printed its
message about a NaN in the temperature limiting function once a run, as it does at every
corner where the op converges.

The bench still costs more than the 3 CPU minutes a corner that CI can give it. Most of
it is the transient, about 650 time points at 2 ps for each code and temperature, and at
fast the transient takes about six Newton iterations a point against two to three at
slow. About 60% of the points fall before the pulse reaches the receiver. Each op by
source stepping costs 10 to 20 CPU s, and one for each code and temperature is still
solved, although the three codes share one DC solution at each temperature.
