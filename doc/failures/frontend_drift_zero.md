# Front-end gain rose with temperature above DC

## Symptom

The first front end held its DC gain from pad to slicer input within 0.2% between 0 and
100 °C, yet the main cursor of the pulse response at the slicer input rose by 7.8% at the
typical corner (exploratory ac run of transmitter, channel, pads, rx_term, ctle and the
three adders, turned into a pulse by FFT). The gain at 4 GHz rose by 11.5% and at 8 GHz by
5.0%.

## Cause

The rsil termination (+3100 ppm/K) lifts the level at the pad by 16.5% from 0 to 100 °C.
About half of the CTLE's emitter resistance was rsil, so its DC gain fell by the same
amount and the product stayed flat at DC. The same resistor sets the zero with the bank
capacitors, so the zero moved down as the resistor grew hot, and the gain above the zero
was not cancelled at all.

## Fix

The emitter network is rppd only (+170 ppm/K), so the zero stays where it is. The
cancellation moved into the load, which is rppd in series with rhigh (−2300 ppm/K), and so
acts equally at every frequency. The rhigh share of the load sets the slope. In the same
exploratory runs at typical, a 60% share gave −2.1% on the main cursor, 50% gave +0.2% and
45% gave +1.3%. On the drift bench, a transient with the real slicers as load, a 52% share
read −3.0%, and we took 38% (35 Ω of 91 Ω), which reads −0.24% at typical.

What is left over is a change of shape. Hot, the HBTs are slower and their emitter
resistance higher, so the gain at 8 GHz falls by about 3% against the main cursor while
the first post-cursor and the pre-cursor shrink. The drift bench prints these changes
beside the main cursor.

The load drop now follows the load resistance, because the tail current is V_BG over an
rppd resistor. With a 50% share it went from 0.414 V at 0 °C to 0.364 V at 100 °C in the
exploratory runs at typical.

The series load later missed the row at typical and fast once the drift bench started from
an operating point. The two resistors now sit in parallel, which the failure note on the
drift at the process corners explains.
