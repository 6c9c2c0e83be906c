# ck4 stops at the slow corner

## Symptom

The first lane run at the slow corner (schematic netlists, 40 vernier and 284 PRBS
symbols, clock delay 59.9 ps) captured nothing. ck4 fell twice, at 0.63 and 0.84 ns,
and then stayed within 25 mV of ground for the remaining 20 ns. In the same run the
second divider's output c4f toggled at 4 GHz with ±0.2 V, the slicer clock at 16 GHz
with ±0.24 V, and the output lines out0 to out11 kept changing. At typical ck4 falls on
every cycle, 61.0 to 61.2% into the line bit.

## Cause

Not found yet. ck4_drv is the only stage between c4 and ck4, and it carries a bias loop
(vb, cs, vm, d1, te) that sets its CMOS input threshold. Its internal nodes were not
saved in that run. The lane had never run at the slow corner before, because the slice
found no operating point there.

## Fix

None yet. The next run should save ck4_drv's internal nodes at slow to see whether the
bias loop or the inverter chain stops.
