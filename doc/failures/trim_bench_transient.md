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

In the CI run of commit 9b052dc (typical, schematic, 20 mismatch samples) every sample ran
through, sample 17 by the repeated start at 0 °C:

| Figure | Limit | 20 samples |
|---|---|---|
| residual_mv | at most 5 | 0.04 to 2.00 (sample 18) |
| hot_residual_mv | at most 5 | 0.12 to 3.04, and 5.75 on sample 15 |
| slicer_offset_mv, sigma | at most 3 | 4.61 (−8.64 to 11.11) |
| band_mv | none | 8.70 to 22.81 |

Sample 15's cold code 125 was predicted to leave −0.93 mV and read −5.75 mV at 100 °C. On
branch h-trim (commit 40ee13f, two runs at a time) a sample cost 169 to 287 CPU s, 225 on
average, over the 200 CPU s aimed at.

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

- trim_hot_residual (sample 15) and trim_offset_sigma (4.61 mV) are unmet.
- The cost. The fine reading at code 128 and the band of 12 to 23 mV set most of it.
