# DAC range misses on mismatch samples at the slow corner

## Symptom

The ends deck (`bench/dac_ends.sp`) on the 20 fixed-seed samples at slow, schematic of
commit 1c9d8c9, gave 298.13 to 312.30 mV: samples 1, 19 and 20 fell below 300 mV
(298.13, 299.44, 299.24). The mismatch rows of the dac bench run at typical (smallest
range 300.04 mV), so sign-off did not see it. Row dac_range_slow_mismatch holds it.

## Cause

- The adder's reference pair draws its base currents through the DAC's output resistors,
  more on the side that carries more current, which takes a share of the span that grows
  as beta falls. With 4 mA tails it took 1.21% at slow, 0.47% at typical (nominal ends
  deck with and without that load): the slow range lost 3.7 mV, the typical step 0.47%.
- The LSB follows the bandgap: at slow V_BG spreads with a sigma of 1.26%, the LSB with
  1.20%. Four times the area on one group of devices at a time (same draws) left the
  LSB's sigma at 1.00% for the core amplifier and moved it by under 0.1% for every other
  group; the rest is the core HBTs, whose Is the kit draws once an instance.
- The adder's own offset, sigma 2.2 mV, moves both ends together.

## Fix (third attempt)

thr_dac's RP, RN and RC are halved (152, 152, 120 Ω) with every current doubled (bias
outputs 320 µA; cells, reference diode and cascode bias twice as wide at the same finger
width), so the base currents take 0.61% of the span at slow and 0.24% at typical. No
instance was added, so the samples draw the same values. The circuit is attempt 2's; the
benches whose starts it broke were mended first:

- drift: one plain operating point a temperature and settled starts from its nodesets
  (failure note on the drift bench's operating points);
- noise: at 100 °C each slicer's input current is balanced at DC before its analyses,
  by source stepping and a secant step on the direct Newton pass (`bench/noise.tcl`, HOT
  BALANCE), since from the sweep's balanced state, a point of a moving transient, the
  stepping gave no operating point for slicer 2 and one 11.3 mV off balance for slicer 0.

The dac bench keeps its start. Its supply ramp stopped on some mismatch samples at slow
with the time step too small in the slave's hold-pair switch xff.xq12, a numerical stop
of the kit's HBT model as the slave's hold pair comes up: samples 3, 7, 8, 9, 11, 17 and
19 with the 1 µs ramp; with both clock inputs rising together through it, 7 and 17; with
that and a 0.5 µs ramp, 8 and 13. Each sample ran under at least one of the three, and
samples that ran under two gave the same figures to 1 µV. The dac bench's mismatch rows
run at typical, where all 20 samples ran with the 1 µs ramp.

Design runs on the working tree, schematic: ends deck at slow 300.08 to 314.21 mV (sample
1 smallest); dac bench at typical, 20 samples, largest step 2.4878 mV and smallest range
300.88 mV; dac bench at slow, 20 samples over the three starts, largest step 2.4917 mV
(sample 8) and smallest range 300.07 mV (sample 1); trim bench at typical, slicer offset
sigma 5.168 mV (5.114 before, within a tenth); pad at slow, slow_cold and fast met; noise
at slow 0.6218 mV; ends deck at the 24 crossings 302.64 to 311.37 mV.

## Attempts left out

1. Commit 1b37212: the same DAC with the bandgap's core amplifier four times the gate
   area. Ends deck at slow 302.12 to 313.04 mV. In its CI run the pad and drift benches
   found no operating point at slow, the drift bench none at slow_cold, the noise bench
   left the middle slicer's master off balance at slow, and the planted DAC fault stopped
   the dac bench at fast in its supply ramp (SIGNOFF FAIL).
2. The same DAC without the larger amplifier (design runs): ends deck at slow 300.08 mV
   smallest; the drift bench's operating point at 0 °C took a wrong state at slow and
   slow_cold (main cursor 1.17 mV against 245 mV hot), and under the planted DAC fault the
   dac bench, with its flip-flop left out, stopped at slow in its supply ramp.

## The ends deck's start

With slicer_ff as the adder's load, 1 or 2 of 20 samples at slow stopped on every trial
circuit, whatever start was tried. Without it every sample of five trial circuits ran,
and at slow its absence moved the range by at most 0.05 mV, so the deck leaves it out.
