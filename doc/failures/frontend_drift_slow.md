# Main cursor drift at the slow corner

## Symptom

With the load of rppd and rhigh, the drift bench meets its row at typical (−0.24% on the
main cursor from 0 to 100 °C) and misses it at slow by +9.05%. At slow the main cursor is
198.1 mV at 0 °C and 216.0 mV at 100 °C, against 267.6 mV and 266.9 mV at typical, and the
first post-cursor is positive (+7.0 mV cold) where at typical it is −40.6 mV.

## Cause

Not found yet. The DC terms cannot explain it: at the wcs resistor corner the rhigh share of
the load rises from 38% to 41%, which would tilt the drift slightly negative. The smaller
and wider pulse points at bandwidth. The slow corner's pulse is under-equalized at the top
code, so its main cursor depends on the bandwidth of the CTLE and the adders, and that
bandwidth moves with temperature on the wcs HBT and capacitor models in a way it does not
at typical.

## Fix

Open. The next runs are the ac response from pad to slicer input at 0 and 100 °C on the
slow corner, split into the CTLE alone and the CTLE with its load, to find which pole moves.
