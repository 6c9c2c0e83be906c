# The model's aperture is read on edges that the lane never sees

## Symptom

At fast the transistor lane's smallest sub-eye was 81.38 mV (0 errors in 264 symbols, CI
run at commit 290437c) against the model's PRBS7 sub-eye of 102.7 mV on that clone's
corner file, 26% apart, where model_agreement allows 20%. The fast corner file refitted
since gives 97.67 mV at its trained lines, still 20% from the lane.

## What was run

The lane's own procedure on a smaller circuit at fast: the front end and its three slicers
of `blocks::front_end` (schematic, commit 08b0340) clocked from clk_rx, without the
demux2 levels, the dividers and the output lines. It ran on the training of the
committed fast file (CTLE code 2, DAC codes 74, 127 and 178, bench clock delay
47.39 ps), with 40 vernier symbols and 176 PRBS7 symbols through the channel model,
time steps of at most 3 ps, and 128 symbols compared. It was run by ngspice outside
signoff on signoff's model header and cells of the fast corner, and took 485 CPU s.

The smallest sub-eye of the CTLE output against the sampling instant after the launch,
transistors against the model (committed fast file, PRBS7, no noise):

| Instant (ps) | 846 | 848 | 850 | 852 | 854 | 856 | 860 |
|---|---|---|---|---|---|---|---|
| transistors (mV) | 47.62 | 74.56 | 98.42 | 103.16 | 95.55 | 89.45 | 81.54 |
| model (mV) | 54.46 | 79.28 | 100.79 | 102.82 | 96.24 | 90.98 | 82.67 |

From 850 ps on the two agree within 2.5%. So the pulse, read with the slicer clock held
and the masters tracking, carries the CTLE output in a running clock, and the flip-flop's
master pairs add nothing there that the model misses. The eye is steep on its early
side, about 12 mV a picosecond.

## Cause

The lane samples about 4 ps ahead of the model's instant. The lane's procedure placed the
middle slicer's aperture at −15.45 ps after the rising ckd crossing (between −16.23 and
−14.67 ps), where the model's slicer run reads −11.67 ps. The clock delays agree: the
ckd edge of the run with the model's aperture falls at 853.6 ps, against the model's
853.52 ps. The run sampled at 849.84 ps, 3.7 ps early, and read 96.72 mV there. The lane's
81.38 mV lies on the same waveform at about 848.6 ps, 4.9 ps early, and the demux loads
and the dividers on the clock that the smaller circuit leaves out can account for the
last picosecond.

The slicer run sends its alternating symbols straight into the pads at CTLE code 3, so
the slicer input crosses its threshold on sharp edges. In the lane the same crossings come
through 12 cm of channel at the trained code. The summer and the master filter their
input, and a slow edge reaches the master later after its own threshold crossing than a
sharp one, so its aperture reads earlier.

## Fix (not made)

The slicer run should walk its vernier through the channel model at the trained code (2
at typical and fast, 1 at both slow corners), as the lane does, so that the model sets
the clock where the lane then samples. That moves every fresh fit's clock phase by the
change of the aperture, 3.8 ps at fast against the 3 ps of corner_file_phase, so the four
corner files must be refit with it (four model bench runs and `scripts/save_corner.tcl`,
about 40 CPU minutes on this machine), and a lane at fast must confirm the agreement.
Neither was done in this stop, and model_agreement stays pending.
