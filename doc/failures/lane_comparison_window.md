# The lane compared a vernier symbol

## Symptom

A lane on a trace about 2 UI longer than ours, with the same loss per cm, read one symbol
error with a 115.6 mV sub-eye. The first compared symbol was the last vernier symbol (−3),
where the alignment expected the PRBS symbol +1. The run was made on the schematic
netlists after the third round of the design review, which records no commit for it.

## Cause

The lane started its comparison at the first ck4 fall 24 UI after the PRBS launch, a
fixed time. The first PRBS symbol reaches the output lines later by the delay of the
channel, the front end and the slice. The slice alone takes 6.9 to 8.8 UI from the pad
to the lines (lane figures of the four corners at commit 1978189), so on our own trace
the 24 UI left only a symbol or two of settling, and 2 UI more of trace left none.

## Fix

The lane now measures where the first PRBS symbol arrives in the decoded lines
(`measure::arrival`: the start, within one PRBS period after the launch, at which 64
received symbols differ least from the first 64 sent) and compares from 16 symbols after
it (`measure::compared`). The alignment must then fall on the 16th PRBS symbol, or the
lane fails. To keep at least 254 compared symbols, the lane sends 300 PRBS symbols in
place of 284. Sixteen symbols at the lines are more settling than the fixed window ever
left, and 24 would have needed about 308 PRBS symbols and another 30 CPU s a corner.

No lane was run for this change. `tests/test_measure.tcl` builds a capture of idle
symbols, 40 vernier symbols with one slip and PRBS7, and the same capture 2 UI late: the
arrival is found at symbol 46 and 48, both windows start at the 16th PRBS symbol with no
error, and the late window holds the same symbols less the last two. The 32 extra bits
will cost about 40 to 47 CPU s of transient a corner at the 1.25 to 1.47 CPU s a bit of
the lanes at commit 1978189, an estimate and not a measurement.
