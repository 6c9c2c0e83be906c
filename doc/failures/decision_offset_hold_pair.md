# Slicer flip-flop offset twice the hand estimate

## Symptom

With the kit's mismatch models, 10 samples of the first slicer_ff gave an input offset
sigma near 10 mV at typical, where the input pair alone (one Nx=2 device per side,
qarea sigma 10%) predicts 3.5 mV. Splitting the devices into separate instances helped
less than the square root of their count.

## Cause

Two effects added up.

- The master hold pair's offset reaches the input almost 1:1. While the clock edge moves
  I1 from the sample pair to the hold pair, both pairs carry current and the decision is
  a comparison of their currents, so the hold pair's offset is divided only by the ratio
  of the two transconductances (near 0.9 here), not by the master's tracking gain.
  A 5 mV offset source in series with one hold device moved the trip point by 5.5 mV,
  the same as one in the input pair; the slave and clock pairs moved it by nothing.
- At 0.5 to 1 mA per Nx=1 unit, a third to a half of VBE above its ideal value is
  drop across re and rb/β. The qarea draw scales those resistances too, so a 10% area
  error gives about 5 mV of VBE error per unit instead of the 2.5 mV of the
  exponential alone.

## Fix

The input pair is two Nx=1 instances per side and the master hold pair four per side,
each its own mismatch draw. A 20-sample run then gave 5.5 mV sigma at the slicer_ff
input (typical), which the threshold DAC trims. A smaller offset needs larger devices at
lower current density, which costs gain-bandwidth that 16 Gb/s does not leave. To find
where an offset comes from, put a DC source in series with one base at a time rather
than comparing seeds between runs with different mismatch libraries, because the random
sequence is assigned to different instances in each run.

## Ten instances a side

On 20 samples the untrimmed trim codes spread from 112 to 143, a sigma near 15 mV at the
slicer input, because the adder's gain of 0.52 doubled the flip-flop's 5.5 mV. The kit
draws one area factor per npn13G2 instance whatever its Nx, so a pair's offset is about
3.66 mV over the square root of its instances a side. The master's sample and hold pairs
are now ten Nx=1 instances a side each, the adder's pairs twelve, and the adder's gain
0.75.

The offset was read as the middle of the band bench's two flips, with the ramp at 1 mV a
clock period over ±24 mV in a running clock, on five fixed seeds of the kit's mismatch
libraries at typical (schematic, working tree of branch slicer, outside signoff, 139 to
210 CPU s of transient a seed). Against the DAC's nominal threshold at code 128 the five
offsets were +2.37, +1.49, −1.46, +0.45 and −3.12 mV, a sample sigma of 2.2 mV, where the
band bench without mismatch reads +0.40 mV. Five samples bound the sigma only loosely. The twenty-sample spread of the trim bench was not rerun.
