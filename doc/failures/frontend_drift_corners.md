# Main cursor drift at the process corners

## Symptom

With the load of rppd and rhigh, the drift bench meets its row at typical (−0.24% on the
main cursor from 0 to 100 °C) and misses it at fast by +2.95% and at slow by +9.05%. At slow the main cursor is
198.1 mV at 0 °C and 216.0 mV at 100 °C, against 267.6 mV and 266.9 mV at typical, and the
first post-cursor is positive (+7.0 mV cold) where at typical it is −40.6 mV.

## Cause

Not found yet. At fast the rhigh share of the load falls from 38% to 32% with the bcs
sheet resistances, which tilts the drift positive, and the exploratory runs at typical
(about 0.23% of drift for each percent of share) account for about +1.4% of the +2.95%.
At slow the DC terms cannot explain it: at the wcs resistor corner the rhigh share of
the load rises from 38% to 41%, which would tilt the drift slightly negative. The smaller
and wider pulse points at bandwidth. At slow the DC level at the slicer input is 278.5 mV
(ctle bench at slow_cold) while the pulse's main cursor is 198.1 mV, so the main cursor
there is set by the bandwidth of the CTLE and its load more than by the gain, and we
suspect that bandwidth rises with temperature on the wcs models. This has not been
checked.

## Fix

Open. The next runs are the ac response from pad to slicer input at 0 and 100 °C on the
slow and fast corners, split into the CTLE alone and the CTLE with its load, to find which
pole moves. A cancellation that tracks the process as well as the temperature (a tail
current from a resistor of the load's own mix, so that the drop and the share stay fixed)
is the design change we would try first.
