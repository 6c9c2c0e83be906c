# Bandgap start-up that hands over too early

## Symptom

From a 1 µs supply ramp the bias core sat near V_BG = 0.7 V for 1 to 4 µs before it
reached its working point, and at slow_cold the start-up node toggled several times
(V_BG swinging between 0.84 and 1.11 V) before it settled.

## Cause

The first start-up sensed V_BG with an hv NMOS and pulled the PMOS gate line hard. V_BG
crosses the NMOS threshold at well under 10% of the core current, so the kick released
while the amplifier's own tail current was tiny. A stronger kick overshot instead: the
core current went above its target, the amplifier drove its output to the low rail, and
after release it had to slew back through its 2 pF compensation with a few µA. Each
undershoot re-armed the start-up, which gave the relaxation cycles.

## Fix

We sense the core current, not a voltage: a copy of the core PMOS feeds an rppd resistor
(node sn, near 1 V at full current), and the start-up releases at about 70% of the
working current. The kick device is weak (hv NMOS 0.5/10 µm, under 10 µA), so the core
current stays below its target during the kick and the amplifier never saturates the other
way. With this the core starts monotonically at every corner and the tail line settles
0.6 to 1.2 µs after a 1 µs ramp ends. Without the kick device the core stays at
V_BG = 0.42 V, which the start-up bench also shows.
