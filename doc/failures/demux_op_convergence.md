# Operating point fails once a converter with a loop sits on a latch

## Symptom

The 1:4 chain bench (div2, demux2, cml2cmos, ck4_drv) found no operating point: gmin and
source stepping failed. Each part converged alone, and the chain without the cml2cmos
common-mode loop converged too.

## Cause

The latches only converge through source stepping, and the high-gain common-mode loop of
cml2cmos makes source stepping fail as well.

## Fix

Give nodesets for every converter loop node (vb, cs, vm, d1, te, gp, gn), for the
ck4_drv chain (z1 to z4, ck4) and for the latch states, and keep the .ic on one latch of
each div2. The transient operating point then converges at typical, slow_cold and fast.
A plain `op` failed at slow_cold, so the headroom check holds the clocks static and reads
the circuit after 300 ps of transient.
