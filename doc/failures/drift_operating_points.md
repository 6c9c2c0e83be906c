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

The bench's ops no longer depend on the path that a stepping method takes with the
slaves held.

- At each temperature a plain op is solved once, with the slaves free and the direct
  Newton pass skipped, by source stepping alone; at 100 °C every npn13G2 is flagged `off`,
  so the zero-supply step starts with its junctions at zero. A plain op that leaves the
  CTLE off is solved again by dynamic gmin stepping.
- Each code's pulse then starts from the `.nodeset` of every net of that op, including
  the nets inside arrayed instances (read in `.control` by their quoted vector names),
  by the direct Newton pass alone, with the slaves held by `.ic`. The parts are
  `bench/parts/drift_start.sp`, written by `scripts/settled_start.tcl --brackets`
  (`make drift-start`), which also lists the devices to flag off.
- A start whose CTLE collectors sit within 0.1 V of vcc (about 0.4 V when it conducts)
  is reported and the run prints no drift_pct, so the row fails rather than judging a
  false state (test case `off_fails`).

Why: with the DAC currents doubled (third attempt at the DAC range at slow, failure note
on it), the former start, source stepping with the `.ic` in place for every code and
temperature, failed at slow and slow_cold at 0 °C, and the transient op that took over
left the 100 nF couplings charging and the CTLE off; the bench then printed a drift of
27150%. On those netlists source stepping of the plain op failed at typical and 0 °C and
dynamic gmin stepping reached it; on the present netlists dynamic gmin stepping failed at
slow and 0 °C and source stepping reached it.

## Attempts that did not hold

| Start at 0 °C and 100 °C | Result |
|---|---|
| later ops from the `.nodeset` of every net of an op already solved, npn13G2 `off`, direct Newton | failed at typical and 0 °C from the op of the same temperature, fell back to gmin stepping |
| source stepping with every npn13G2 `off`, at both temperatures | typical at 0 °C: source stepping failed, false state from the transient op |
| source stepping for each code with the slaves held by `.ic` (the start before this one) | failed at slow and 0 °C with the doubled DAC currents, false state from the transient op |
| nodesets of the typical op at 27 °C, direct Newton at the corners' temperatures | failed at 0 °C at every corner and at 100 °C |
| nodesets without the nets of arrayed instances | direct Newton failed at slow and 0 °C |
| device bypass (`bypass=1`) to cheapen the transient | same time points, iterations and figures |

## Runs

The drift bench with this start on the present netlists, schematic, `signoff sim
signoff/islenta.toml drift --corner C --schematic -j 1`, against the former start in the CI
run of commit e1c6301: gain_drift +0.803% at typical (+0.796%), +0.578% at slow and
slow_cold (same to 0.0001 points), +0.721% at fast (+0.729%). The changes, at most 0.07 mV
of a cursor, lie within the 0.06 mV that the main cursor moves between 1 and 2 ps steps.
The typical run took 128 CPU s of the command. On the netlists of the third attempt at the
DAC range, with dynamic gmin stepping for the plain op at 0 °C: +0.806% at typical,
+0.578% at slow, +0.747% at fast.
