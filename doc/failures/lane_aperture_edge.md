# The lane read its aperture one clock edge late

## Symptom

The lane finds where the middle slicer samples from the slip in its decisions on the 40
vernier symbols. On a made-up vernier whose slicer samples 5 ps after each rising clock
edge, the lane's procedure read 5.78 ps, and it read late by up to 1/40 of a unit
interval (1.56 ps) wherever the slip fell. The sampling instants of the sub-eye
figures moved with it.

## Cause

In the typical lane waveform the slicer's output crosses zero 7 to 15 ps after each
rising ckd crossing, so the level read 2 ps before an edge is the decision of the edge
before. The bench paired each decision with the edge at which it was read, one edge
late. The threshold crossing nearest that later edge belongs to the next symbol, which
sits 1/40 of a unit interval later against the clock.

## Fix

`measure::aperture` pairs each decision with its own edge. The two equal decisions of
the slip come from edges n and n + 1 in one symbol, so the sampling instant lies after
the input's crossing nearest edge n and before the next crossing, each taken from its
own edge. The procedure returns both bounds, and the lane prints them and takes their
middle as the aperture.

We measured the full typical lane again with both procedures, on the waveform of the
Sparse run in the note on the lane's run time (schematic netlists, codes 64, 128 and
191, clock delay 59.9 ps, 260 symbols compared). No new simulation was made.

| Figure | before | after |
|---|---|---|
| aperture (ps) | −8.46 | −9.45, between −10.45 and −8.46 |
| sampling offset from the widest eye (ps) | −0.45 | −1.45 |
| smallest sub-eye at the sampling instants (mV) | 125.4 | 124.3 |
| threshold minus centre, lower, middle, upper (% of height) | 0.46, 1.98, 1.41 | 0.00, 1.71, 1.85 |
| centred clock delay (ps) | 60.35 | 61.35 |

Latency (7.838 UI) and energy (10.87 pJ/b) are unchanged to the printed digit.
