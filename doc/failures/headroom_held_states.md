# Held states stop the transient at 100 °C

## Symptom

The headroom bench holds the slice in four states in one transient: the clock high and
low at each outer input level, forced at the pads. At typical the first version ran
through. At slow its transient stopped twice with "Timestep too small" (time step
2.5e-23 s), after an operating point that had converged:

| Attempt | Operating point | Steps | Largest time step | Stopped at | Device |
|---|---|---|---|---|---|
| 1 | clock balanced, input at rest | 12 ps | 20 ps | 84 ps | div8 latch follower Q7 |
| 2 | clock stopped high, input at rest | 50 ps | 20 ps | 562 ps, the first clock step | slicer 0 slave pair Q8 |
| 3 | as 2 | 50 ps | 3 ps | ran through | |

## Cause

Not found. Each stop came while a latch turned over, once after the release of the
latch states and once after the first clock step. Both runs had printed "The temperature
limiting function received NaN" during the operating point, which ends ngspice's single
NaN recovery, so we suspect a NaN in a long transient step at 100 °C that can no longer
be replaced. We did not check this. The lane, whose time steps are held to 3 ps, runs its
transient at slow.

## Fix

The held states and the settling transient of the slice benches keep their time steps to
3 ps, as the lane does. The clock starts stopped high, as the operating point that has
converged at every corner, and the steps between states ramp over 50 ps.

The couplings keep their operating-point charge through the 2 ns run, so a current step
at the pads sees the bench's own 50 Ω per side through them. The clock's low phase is
therefore reached by 12 mA, twice the matched clock level in current, and its two phases
differ at the pads (0.298 and −0.300 V at typical, 0.308 and −0.300 V at slow_cold,
0.412 and −0.282 V at slow, where the
3 mA of the stopped clock sees only the hot termination).

## Figures

Schematic netlists, `signoff sim signoff/islenta.toml headroom --corner C`, one ngspice
process each on a shared machine. Worst of the four states.

| Corner | vce_max_v | vbc_max_v | lv_max_v | op CPU s | transient CPU s |
|---|---|---|---|---|---|
| typical (attempt 1) | 1.4351 | 0.2722 | 1.2001 | 353 | 55 |
| typical (attempt 3) | 1.4349 | 0.2700 | 1.2000 | 475 | 62 |
| slow (attempt 3) | 1.4898 | 0.2804 | 1.2251 | 1017 | 42 |
| slow_cold | 1.4997 | 0.2547 | 1.1400 | 586 | 79 |

At slow the largest vce is the CTLE's Q2 (clock low, input +3), the largest forward
base-collector voltage is ck4_drv's Q4 (clock high, input +3) and the largest lv voltage
is a DAC current-cell switch. fast has not been run with this bench yet. The
operating point takes most of the bench's 30-minute time-out at slow, for the reason given in the note on the slow corner's operating point.

## Time-out at slow_cold under load

In the CI run at commit 5cc37c2 the bench had a 20-minute time-out, and at slow_cold it
ran into it while its operating point was still in gmin stepping, with eight benches on
the eight cores. Run alone on the same commit it converged after 351 CPU s of operating
point and met every row (1.529, 0.255 and 1.140 V), as it had in the CI run at 7e3862b in
574 s. We put the bench back on the default 30-minute time-out.
