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
3 ps, as the lane does, and the steps between states ramp over 50 ps.

Up to room temperature the operating point has the clock stopped high and the input at
rest, and each later state is reached by a current step. On the present netlist that
operating point no longer converges at slow (note on the slow corner's operating point),
so above room temperature the deck starts as the lane does: clock and transmitter at
rest, the lane's trained codes at slow (59, 127 and 193) and CTLE code 1. In the
transient the DAC lines and the CTLE code move to the bench's codes (0, 128, 255 and code
3) and the clock to its first phase, all over 50 ps at the start, and the four states
follow a 5 ns lead. The lane's start also gave the figures of the stopped clock within
3 mV at typical and fast, but at slow_cold it failed dynamic gmin stepping, where the
stopped clock converges, so it is used only when hot.

The lead is 5 ns because a DAC cell turns over slowly at slow. Its line inverter (a
1/1 µm sg13_lv PMOS) charges the gates of the cell's switches, and 2.5 ns after the code
change the `off` node of slicer 0's cell u2 had reached 0.90 of its 1.14 V. With a 500 ps
lead the lv figure read 1.466 to 1.581 V across the four states, on the drain of that
cell's switch, which was still settling. With 5 ns it reads 1.2213 to 1.2223 V.

The couplings keep their operating-point charge through the run, so a current step at
the pads sees the bench's own 50 Ω per side through them beside the termination. From
the stopped clock the low phase is reached by 12 mA, twice the matched clock level in
current, and the two phases differ at the pads (0.298 and −0.300 V at typical, 0.308 and
−0.300 V at slow_cold, where the 3 mA of the stopped clock sees only the termination).
When hot, each clock phase is reached from rest by the matched level (6 mA), and the
pads sit at 0.347 and −0.347 V (clock) and 0.442 and −0.436 V (input) at slow.

## Figures

Schematic netlists, one ngspice process each on a shared machine. Worst of the four
states. Attempt 4 is the start from the lane's operating point, which the bench uses
above room temperature, and up to room temperature it keeps attempt 3. Runs marked
`signoff sim` are
`signoff sim signoff/islenta.toml headroom --corner C`, the others ran the bench under
the same header and netlist outside signoff.

| Corner | Start | vce_max_v | vbc_max_v | lv_max_v | op CPU s | transient CPU s |
|---|---|---|---|---|---|---|
| typical (attempt 1) | clock balanced | 1.4351 | 0.2722 | 1.2001 | 353 | 55 |
| typical (attempt 3) | clock stopped high | 1.4349 | 0.2700 | 1.2000 | 475 | 62 |
| slow (attempt 3) | clock stopped high, earlier netlist | 1.4898 | 0.2804 | 1.2251 | 1017 | 42 |
| slow_cold (attempt 3) | clock stopped high | 1.4997 | 0.2547 | 1.1400 | 586 | 79 |
| slow (500 ps lead) | lane's | 1.4995 | 0.2867 | 1.5806 | 488 | 85 |
| slow (attempt 4) | lane's | 1.4866 | 0.2845 | 1.2223 | 568 | 163 |
| slow (attempt 4, `signoff sim`) | lane's | 1.4866 | 0.2845 | 1.2223 | 511 | 196 |
| typical (attempt 4, `signoff sim`) | lane's | 1.4587 | 0.2711 | 1.2013 | 316 | 123 |
| fast (attempt 4, `signoff sim`) | lane's | 1.4920 | 0.2879 | 1.2605 | 388 | 139 |
| slow_cold (attempt 4, `signoff sim`) | lane's | dynamic gmin stepping failed, stopped | | | about 790 | |

At slow the largest vce is the CTLE's Q2 (clock low, input +3), the largest forward
base-collector voltage is ck4_drv's Q3 (clock low, input +3) and the largest lv voltage
is a DAC current-cell switch of slicer 0. Under `signoff sim` the whole slow run took
717 CPU s and 718 s of wall time, with a load average of about 6 on the eight cores.

## Time-out at slow_cold under load

In the CI run at commit 5cc37c2 the bench had a 20-minute time-out, and at slow_cold it
ran into it while its operating point was still in gmin stepping, with eight benches on
the eight cores. Run alone on the same commit it converged after 351 CPU s of operating
point and met every row (1.529, 0.255 and 1.140 V), as it had in the CI run at 7e3862b in
574 s. We put the bench back on the default 30-minute time-out.

## The committed start

The bench now takes the lane's operating point from the committed start of its corner
(`make slice-start`, see the note on the lane's run time) whenever that start was made
from the present netlists, at every corner, and runs on KLU. Without such a start it
keeps the starts above. At slow (`signoff sim`, working tree of branch ci, schematic, a
load of about 15 on the eight cores) it read 1.4866, 0.2845 and 1.2223 V, as attempt 4
did, with an operating point of 15 iterations and 10.5 CPU s, a transient of 7037
iterations and 194.7 CPU s, and 219 CPU s and 3.7 minutes of wall time for the whole run.
The starts of the other three corners were not made on that branch, so the bench was not
run there from the committed start.
