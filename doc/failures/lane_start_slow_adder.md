# The lane's start at slow did not converge on the 45 Ω adder

## Symptom

`make slice-start` made the starts of typical, slow_cold and fast on the new adder and
corner files, but every start of slow failed: the previous start, the other corners'
starts, each as it was and each moved to the lane's controls, and the plain start. Each
failed its operating point with "timestep too small". A copy of the moved start's deck
failed in the same way on KLU, with or without every npn13G2 flagged off. Run:
`make -j4 slice-start` on the working tree of commit e83d0e1, and decks copied from
build/slice_start/slow, schematic.

## Cause

Not established. The likely cause is the move of the trained codes (60, 127, 192 to 63, 128, 188): from
127 to 128 the middle slicer's DAC switches most of its cells, so the previous start's
node voltages sit on the other side of those switches. The front end alone at the old codes
started from the previous start on the new adder, and at the new codes it did not.
With junctions flagged off, KLU also failed source stepping. The default solver got there.

## Fix

The moved start is tried once more with gmin and source stepping on the default solver
(`slice::klu` off for that run). At slow it converged by source stepping, taking 272 CPU s
of ngspice. The start it wrote is an exact operating point, so the lane and the other
benches start from it on KLU in a few iterations, as at the other corners. The retry is a
bench measure and changes no circuit.
