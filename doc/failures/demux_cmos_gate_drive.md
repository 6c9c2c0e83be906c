# CML-to-CMOS converters: the 1.2 V CMOS needs near-rail gate drive

## Symptom

The first cml2cmos attempts took 190 to 250 ps at the typical corner and more than
280 ps at the slow corner, against about 187 ps allowed. Versions tried: a follower level
shift into a five-transistor or a symmetric mirror OTA, a resistor-loaded NMOS pair
driving PMOS pull-ups, a DCVS latch and a pair of self-biased inverters. A 4 GHz clock
through the same circuits lost most of its swing after two or three stages.

## Cause

sg13_lv at 1.2 V is slow. Both thresholds are near 0.5 V, an NMOS of 1 um gives 400 uA at
1.2 V but only 160 uA at 0.9 V, and a PMOS gives 35 uA/um at |Vgs| = 0.7 V. FO4 is about
60 ps at typical, and the kit's Liberty agrees (sg13g2_inv_1 into 23 fF takes 85 ps). Every
node driven from a 0.5 to 0.7 V swing, or from a diode-connected mirror that turns off
slowly, added 40 to 60 ps. A 4 GHz clock (125 ps half period) needs a fan-out below 2 per
stage.

## Fix

Amplify in npn13G2 first (0.6 V at 200 uA), shift with followers, and hand the CMOS a
swing of about 0.6 V centred on the inverter trip point, so the first gate sees close to
full drive. Size each gate for its real load. For ck4 use fan-out below 2 per stage.
