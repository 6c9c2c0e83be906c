# The lane at typical stops in its operating point

## Symptom

In the last CI run the lane at typical stopped before its transient with "Transient op
failed, timestep too small". The lane at fast paid the plain start's operating point and
ran its transient on Sparse.

## Cause

The committed starts held the lane's operating point at DAC codes 59, 127 and 193 and
CTLE code 1, the controls of `slice::lane_start`. The logic trains CTLE code 2 on the
committed corner files of typical and fast, so the lane refused the start there and fell
back to the plain start, whose gmin and source stepping failed at typical.

The start cannot simply be taken at other controls. From each corner's old start at the
lane's own controls, the direct Newton pass alone failed at every corner, also at slow and
slow_cold where only the outer codes differ by one or two. A start taken from the last
point of a settling transient at the new controls failed its direct Newton pass too, and
gmin stepping from it had not converged after 80 CPU s when we stopped it. The latches
leave their set states once the clock stops, while the lane holds those states by `.ic`.

## Fix

Each start is now solved at the DAC lines and CTLE code that the lane trains on its
corner's committed file, and records them below the netlist digest. The lane takes the
start only when its own controls match, and otherwise says so and takes the plain start.
The headroom and noise benches ramp away from the start's recorded controls.

`make slice-start` trains the logic as the lane does. When the previous start was solved
at other controls, the slice settles for 5 ns with the clock at rest twice, once with
the controls ramping to the new ones and once without. The difference of the two last
points, added to the previous start's operating point, cancels the latches' drift and
leaves the move of the controls. From there the direct Newton pass converged at every
corner (schematic netlists, `make slice-start` on branch h-lane):

| Corner | Trained codes | CTLE code | Iterations of the new start's operating point |
|---|---|---|---|
| typical | 61, 127, 192 | 2 | 22 |
| fast | 74, 127, 178 | 2 | 19 |
| slow | 60, 127, 192 | 1 | 21 |
| slow_cold | 60, 127, 191 | 1 | 23 |

Each corner took two settling runs of 2 to 3.5 minutes and an operating point of 12 to 19 s
by ngspice's clock, which is the wall clock (note on the lane's run time), on a machine
shared with other runs. The lane's own operating point from these starts is in the
README's lane table.
