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

The adder, not the master. A second lane run at slow probed the adder outputs of the two
outer slicers (`xs0.dp − xs0.dn`, `xs2.dp − xs2.dn`) and their master outputs. At the
sampling instant of each failing step the CTLE output lay 70 to 95 mV past the lower
threshold on the new side, but the lower adder's output still read +2 to +25 mV, on the
old side, after 60 to 190 mV one unit interval before. With the adder's gain of 0.52 a
settled output would read −36 to −49 mV there. The master then follows an input of the
wrong sign, so the flip-flop keeps its old decision. The adder drives the bases of the
flip-flop's data pair directly, and the master pairs of ten instances a side (note on the
decision band's offset sizing) load it with ten times the base charge of the earlier
pair. At 100 °C on the worst-case passives the adder no longer settles a full-swing step
of about 460 mV inside one unit interval. The middle slicer sees at most half that step
and made no error. Run: the lane at slow with the four probes added to a copy of the
bench (commit f75cabf, outside signoff), 19 symbol errors in 262 symbols as before.

## Fix

The adder's loads and degeneration are halved and its tails doubled, which halves its
output time constant with the same gain (failure note on the clock-phase window at slow).
