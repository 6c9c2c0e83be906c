# Trim bench: start parts and transient

The trim bench trims the middle slicer as the sequencer does and reads it in a running
16 GHz clock. Each pass (the corner's temperature, then 0 °C and 100 °C on the same
sample) starts from its own operating point at code 128 with the short asserted. A
reading ramps the transmitter up through the flip and down again, one step a decision,
and takes each edge between the decisions on either side of its first change. Their
middle is the offset at that code and their distance the band.

## Symptom

In the CI run of commit 290437c (clean clone, schematic) every one of the 20 samples
stopped before its first reading was complete: samples 1, 2, 6 and 7 at the first time
point in the bias cell's xq1[7], the others with the time step too small at 20 ps or on
the transmitter node in a reading or while settling. On those netlists (the bias cell's
new bandgap slope and its 40-unit DAC diode, the flip-flop's larger master pairs, the
141 Ω adder) the nominal run also stopped at 20 ps, with the time step too small on
`vdd#branch`.

## Cause

The committed nodesets matched the netlists but were no operating point. The start of
`make trim-nodesets` (thermal nodes at 0 K, gmin stepping) no longer converged on the new
bias cell, so ngspice fell back on its transient op. That op runs 10 µs, while the 100 nF
couplings were still charging, and the nodesets were written from that state:

| Node | nodeset, V | bench's operating point, V |
|---|---|---|
| ctap | 0.752 | 1.898 |
| rxp, rxn | 0.347 | 1.887 |
| ckp, ckn | 0.347 | 1.894 |
| xctle.ea, xclk.e | 0.000 | 0.962, 1.030 |

The CTLE and the clock receiver were off there. From these nodesets direct iteration
never converged (also with 2000 iterations), gmin stepping found a start at typical, and
the transient stopped at its first resume.

## Fix

- `scripts/trim_nodesets.tcl` takes the transient op's state as a seed only. It solves the
  bench's own circuit from it (dynamic gmin stepping converges), writes the nodesets of
  that operating point, and checks that they start the bench by direct iteration. A start
  by any stepping method or by the transient op is an error. At typical the start took 12
  Newton iterations in a trial outside signoff.
- The nodesets carry a CRC of the deck's circuit, its `.ic` line, the leaf netlists and the
  SPICE levels, which `tests/test_trim_nodesets.tcl` compares with the checkout. At
  typical the bench compares its start with the nodesets on nine bias nodes and prints
  that the start parts do not match the netlists when one differs by more than 0.1 V.
- With the new parts, sample 4 stopped 1.9 ns into the held clock of its hot pass (time
  step too small in the clock receiver's follower xclk.xq4, after a NaN in the temperature
  limiting, with no node moving). It also stopped at `.temp 100`, with `itl4=100`, with
  `trtol=7` and with steps of at most 50 ps, and ran through with steps of at most 20 ps
  (the hot pass alone, outside signoff).
  Above 50 °C the bench therefore limits the step to 20 ps.
- A pass at another temperature whose start leaves the CTLE off (its emitters below 0.3 V)
  is started once more with every npn13G2 flagged off, and one that still does prints that
  there is no operating point (figures below).

## Cost

A sample runs about 150 clock cycles, at roughly 250 Newton iterations and 70 time points
a cycle. The fine reading at code 128 is the largest part, because its span follows the
coarse band, which reads up to 32 mV where the fine one reads 12 to 23 mV. The coarse
reading is now centred on the idle input (the front end's offset is most of the
correction) over ±30 mV instead of ±48 mV, which cuts it from 19 to 13 cycles.

We tried fine readings that jump across the middle of the band and ramp only through a
window round each edge (nominal sample, outside signoff). The CTLE's peaking turned a 20 mV jump into 31 mV at the next
decision where 4.4 mV was due, which flipped the slicer at once, so every windowed
reading missed. They were dropped.

## Figures

Commit 40ee13f, typical, schematic, `signoff sim` with `--samples 20 -j 2` (run folder
build/final/run) on a shared machine. CPU s is ngspice's own CPU time, read from the
process while it ran.

| Sample | code, cold code | step_mv | offset_mv | idle_input_mv | slicer_offset_mv | residual_mv | band_mv | hot_residual_mv | hot_band_mv | iterations, time points | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 129, 130 | 2.11 | −5.71 | 2.92 | −2.79 | 1.53 | 15.99 | 0.49 | 9.03 | 42045, 11733 | 264 |
| 2 | 136, 136 | 2.40 | −21.36 | 15.99 | −5.37 | 0.21 | 15.35 | 1.42 | 8.53 | 33579, 9464 | 207 |
| 3 | 134, 134 | 2.33 | −15.16 | 13.08 | −2.08 | 0.17 | 14.02 | 2.00 | 7.07 | 35113, 9831 | 216 |
| 4 | 123, 123 | 2.39 | 8.40 | −9.31 | −0.92 | 1.53 | 20.10 | 2.19 | 11.14 | 38744, 10926 | 251 |
| 5 | 131, 131 | 2.17 | −9.26 | 13.63 | 4.37 | 0.63 | 22.81 | 1.65 | 13.16 | 39807, 11145 | 251 |
| 6 | 126, 126 | 2.37 | 2.12 | −1.07 | 1.05 | 0.66 | 17.81 | 0.47 | 9.32 | 34523, 9604 | 212 |
| 7 | 139, 140 | 2.19 | −27.92 | 19.28 | −8.64 | 0.04 | 15.88 | 3.04 | 7.24 | 44571, 12506 | 255 |
| 8 | 118, 118 | 2.54 | 22.97 | −16.50 | 6.47 | 1.30 | 15.93 | 0.12 | 9.63 | 37148, 10494 | 219 |
| 9 | 127, 126 | 1.89 | 0.09 | −0.76 | −0.67 | 0.73 | 13.85 | 2.15 | 7.06 | 33159, 9315 | 198 |
| 10 | 136, 137 | 2.25 | −23.58 | 18.50 | −5.07 | 1.63 | 15.86 | 0.61 | 9.02 | 40090, 11198 | 247 |
| 11 | 127, 127 | 2.58 | −0.42 | −0.23 | −0.65 | 1.90 | 14.01 | 1.27 | 7.14 | 33493, 9302 | 207 |
| 12 | 124, 124 | 2.39 | 7.91 | −6.25 | 1.66 | 0.59 | 14.18 | 1.37 | 7.05 | 31203, 8751 | 180 |
| 13 | 129, 129 | 2.22 | −3.64 | 4.59 | 0.95 | 0.39 | 15.89 | 1.43 | 8.78 | 35119, 9869 | 190 |
| 14 | 124, 124 | 2.39 | 7.69 | −4.80 | 2.90 | 0.85 | 12.67 | 0.81 | 7.12 | 30155, 8415 | 169 |
| 15 | 126, 125 | 2.24 | 4.16 | −9.75 | −5.59 | 0.24 | 14.25 | 5.75 | 7.18 | 36316, 10162 | 216 |
| 16 | 128, 128 | 2.23 | −2.17 | 1.89 | −0.28 | 0.20 | 17.74 | 0.30 | 9.33 | 37024, 10426 | 212 |
| 17 | 125, – | 2.44 | 6.23 | −0.70 | 5.53 | 0.87 | 8.70 | stopped at 0 °C | – | 25817, 6762 | 213 |
| 18 | 129, 130 | 2.06 | −5.13 | 6.53 | 1.40 | 2.00 | 12.06 | 1.05 | 7.05 | 32000, 8955 | 233 |
| 19 | 124, 124 | 2.36 | 7.04 | −6.14 | 0.91 | 1.41 | 15.81 | 2.23 | 6.92 | 33486, 9340 | 266 |
| 20 | 119, 119 | 2.38 | 19.19 | −8.08 | 11.11 | 1.22 | 12.41 | 0.45 | 5.34 | 36078, 10141 | 287 |

On the 19 samples that ran through, the residual reads 0.04 to 2.00 mV, so trim_residual
holds there. The hot residual reads 0.12 to 5.75 mV, and sample 15 misses trim_hot_residual:
its cold code 125 was predicted to leave −0.93 mV and read −5.75 mV at 100 °C. The
slicer's own offset spreads with a sigma of 4.56 mV (−8.64 to 11.11 mV), over the 3 mV of
trim_offset_sigma, and the idle input with 10.45 mV. The band reads 12.06 to 22.81 mV at
27 °C and 5.34 to 13.16 mV at 100 °C. A sample cost 169 to 287 CPU s (225 on average, 4492
for the 20), over the 200 CPU s aimed at.

Sample 17 stopped at 0 °C. Its start there had failed direct iteration, gmin and source
stepping, and came from the transient op, with ctap at 0.80 V and the CTLE off, as in the
cause above. The bench now repeats such a start once with every npn13G2 flagged off, and
then source stepping converged. Sample 17 alone (outside signoff, on the deck that
`signoff sim` had written for it with the repeated start of commit e8113d2 added, 307 CPU
s) then read code 125 and cold code
125, offset_mv 6.23, slicer_offset_mv 5.53, residual_mv 0.87, band_mv 8.70,
hot_residual_mv 1.24 and hot_band_mv 5.30, and with it the slicer's own offset spreads
with a sigma of 4.61 mV over the 20 samples.

## Earlier benches

- With the default `trtol`, a held stretch or the first clock edge after the start stopped
  samples with the time step near 1e-21 s, so the bench uses gear with `trtol=1`.
- The clock rests at zero for the operating point. Held low there, the 100 nF couplings
  kept that level and every decision of a sample read alike.
- With ckp held high through a code change, sample 2 kept zeros against 12.7 mV of
  overdrive, so code changes hold ckp low.
- The step is taken from the adder's output, probed with 10 mV while the clock is held,
  because the DAC's references moved 2.42 mV a code where the slicer input moved 2.66 mV.
- A clock from the lane's sine series read the same middles at about the same CPU.
- With the withdrawn 92 Ω adder and the former bias cell, 15 of the 20 samples read
  residuals of 0.09 to 2.49 mV and hot residuals of 0.37 to 4.28 mV (commit 99a0c51).

## Still open

- The 20 samples were not run again after the repeated start was added. The other 19 never
  took that path, because their starts converged by direct iteration at 0, 27 and 100 °C.
- trim_hot_residual (sample 15) and trim_offset_sigma (4.56 mV) are unmet.
- The cost. The fine reading at code 128 and the band of 12 to 23 mV set most of it.
