# DAC range misses on mismatch samples at the slow corner

## Symptom

The ends deck (`bench/dac_ends.sp`) on the 20 fixed-seed samples at slow, schematic of
commit 1c9d8c9, gave 298.13 to 312.30 mV: samples 1, 19 and 20 fell below 300 mV. The
mismatch rows of the dac bench run at typical (smallest range 300.04 mV), so sign-off did
not see it.

## Cause

- The adder's reference pair draws its base currents through the DAC's output resistors,
  more on the side that carries more current, which takes a share of the span that grows
  as beta falls. With 4 mA tails it took 1.21% at slow, 0.47% at typical (nominal ends
  deck with and without that load): the slow range lost 3.7 mV, the typical step 0.47%.
- The LSB followed the bandgap: at slow V_BG spread with a sigma of 1.26%, the LSB with
  1.20%. Four times the area on one group of devices at a time (same draws) left the
  LSB's sigma at 1.00% for the core amplifier and moved it by under 0.1% for every other
  group; the rest is the core HBTs, whose Is the kit draws once an instance.
- The adder's own offset, sigma 2.2 mV, moves both ends together.

## Fix

The DAC's output resistors are halved (RP, RN 152 Ω, RC 120 Ω) and its current doubled
(bias outputs 320 µA; cells, reference diode and cascode bias twice as wide at the same
finger width), so the base currents take 0.61% at slow and 0.24% at typical. The
bandgap's core amplifier has four times the gate area. Every instance stays, so each
sample draws the same values. Schematic, working tree after commit 1c9d8c9, 20 samples:

| Run | Smallest range (mV) | Largest step (mV) |
|---|---|---|
| ends deck, slow | 302.12 | |
| dac bench, typical | 303.23 (300.04 before) | 2.4789 (2.4904 before) |
| dac bench, slow, 18 samples | 302.09 | 2.4826 |

The trim bench at typical gave a slicer offset sigma of 5.18 mV (5.11 before). With the
larger LSB the logic's widest smallest span at slow moved from CTLE code 1 to 2 (the
model's widest window stays at 1); the slow lane ran without error and its sweep held
0.2 UI.

## Starts

The dac bench stopped on samples 8 and 17 at typical once the current was doubled: the
slave latch, held from the start, sat at its balance through the supply ramp and its hold
pair (xff.xq12) took the time step to nothing. Both clock inputs now rise together
through the ramp and ckp falls 0.3 V after it; all 20 samples at typical and the four
corners run, but at slow samples 7 and 17 still stop at 0.19 µs.

The ends deck first kept slicer_ff too. Then 1 or 2 of 20 samples at slow stopped on
every trial circuit, in the operating point or at a code edge; supply ramps, KLU, bias
nodesets, 0 K thermal nodesets and operating points reached through 27 °C only moved the
failures. Without the flip-flop every sample of five trial circuits ran, and on commit
1c9d8c9 at slow its absence moved the range by at most 0.05 mV, so the deck leaves it out
and says so.
