# Level shift from vcc into the 1.2 V domain moves with the corner

## Symptom

A cml2cmos whose input inverter was driven from a follower and resistor shift
(gp = q - VBE - I R) was balanced at typical, but at slow_cold its falling output took
180 to 210 ps against 120 to 140 ps rising, and at fast the rising output took 155 to
175 ps against 45 to 60 ps falling. The skew between rise and fall would move the line
transitions by more than the 30 to 70% window allows.

## Cause

The shifted level follows vcc (plus or minus 125 mV) and VBE (0.05 V over temperature),
while the inverter trip point follows vdd/2 (plus or minus 30 mV) and the MOS thresholds. The
two differ by about 0.15 V at the corners, which is a large part of a 0.6 V gate swing.

## Fix

A common-mode loop: two 50 kOhm rhigh resistors sense (gp + gn)/2, a shorted inverter of
the same 3:1 ratio gives the trip point, and a small NMOS error pair sets the sink
current of the shift. Rise and fall then stay within about 25 ps of each other at every
corner. A follower with only a small sink also falls slowly into the shifted node, which a
14 fF cmim from the collector to the shifted node fixed.
