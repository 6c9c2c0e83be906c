# The outer slicers miss full-swing steps at slow

## Symptom

The lane at slow (100 °C) compared 262 symbols with 19 symbol errors, while its eye at the
CTLE output was open (smallest sub-eye 140.8 mV, thresholds within 4% of each sub-eye's
centre). Every error is an outer level that follows the opposite outer level: 10 times
+3 after −3, read as +1 because the upper slicer stayed low, and 9 times −3 after +3, read
as −1 because the lower slicer stayed high. The compared window holds 34 such steps, so
more than half of them failed. The middle slicer made no error. Run: `signoff sim
signoff/islenta.toml lane --corner slow --samples 0 -j 1` on branch h-lane (schematic
netlists of commit a397db8, start at the lane's own controls).

At the middle slicer's sampling instant (16.6 ps before the rising ckd crossing) the CTLE
output lay 70 to 90 mV beyond the outer threshold on the new side, after 380 to 420 mV on
the old side one unit interval before. Half a unit interval after the edge the flip-flop's
output had reached only 4 to 80 mV on the old side, where the median decision at slow
reads 200 mV (240 mV at typical). At slow_cold the lane made no symbol error, but the same
reading found 8 of the outer slicers' 578 outputs on the wrong side, which the level-one
demux2 still resolved. Typical and fast showed none.

## Cause

Not traced to one device. The step of about 460 mV at an outer slicer's input is the
largest that the adder and the flip-flop see, and only the outer slicers see it. The
flip-flop's master pairs of ten instances a side regenerate less in half a clock period
at 100 °C (note on the decision band's offset sizing), so a master that starts from a
small or late input does not overturn the previous state. The lane does not probe the
adder outputs (`xs0.dp`, `xs0.dn`), so we cannot yet say whether the adder has not
settled at the sampling instant or the master fails with a settled input.

## Fix

None in this stop, because the cells are fixed for it. The bench changes nothing here:
the errors do not depend on the start (the start at slow differs from the previous one
only in the DAC cells of the two codes that moved, and in 1.2 mV on each reference), and
the rows are left to fail. The next step is a lane run at slow that probes the adder
outputs and the master outputs of slicer 0, to place the failure.
