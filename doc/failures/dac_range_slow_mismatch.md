# DAC range misses on mismatch samples at the slow corner

## Symptom

The ends deck (`bench/dac_ends.sp`) on the 20 fixed-seed samples at slow, schematic of
commit 1c9d8c9, gives 298.13 to 312.30 mV: samples 1, 19 and 20 fall below 300 mV
(298.13, 299.44, 299.24). The mismatch rows of the dac bench run at typical (smallest
range 300.04 mV), so sign-off did not see it. Not mended: the row
dac_range_slow_mismatch stands in `signoff/pending`.

## Cause

- The adder's reference pair draws its base currents through the DAC's output resistors,
  more on the side that carries more current, which takes a share of the span that grows
  as beta falls. With 4 mA tails it takes 1.21% at slow, 0.47% at typical (nominal ends
  deck with and without that load): the slow range loses 3.7 mV, the typical step 0.47%.
- The LSB follows the bandgap: at slow V_BG spreads with a sigma of 1.26%, the LSB with
  1.20%. Four times the area on one group of devices at a time (same draws) left the
  LSB's sigma at 1.00% for the core amplifier and moved it by under 0.1% for every other
  group; the rest is the core HBTs, whose Is the kit draws once an instance.
- The adder's own offset, sigma 2.2 mV, moves both ends together.

## Attempts, both left out

1. Commit 1b37212: thr_dac's RP, RN and RC halved (152, 152, 120 Ω) with every current
   doubled (bias outputs 320 µA; cells, reference diode and cascode bias twice as wide at
   the same finger width), so the base currents took 0.61% at slow and 0.24% at typical,
   and the bandgap's core amplifier four times the gate area. No instance was added, so
   the samples drew the same values. Ends deck at slow 302.12 to 313.04 mV; dac bench at
   typical: range 303.23 mV smallest, step 2.4789 mV largest (2.4904 before); trim bench:
   slicer offset sigma 5.18 mV (5.11 before). The slow lane, now on CTLE code 2, ran
   without error and its sweep held 0.2 UI. In its CI run the pad and drift benches found
   no operating point at slow, the drift bench none at slow_cold, the noise bench's
   operating point at slow left the middle slicer's master off balance, and the planted
   DAC fault stopped the dac bench at fast in its supply ramp (SIGNOFF FAIL).
2. The same DAC without the larger amplifier: ends deck at slow 300.08 to 314.21 mV; the
   pad bench at slow ran again, but the drift bench's operating point at 0 C took a wrong
   state at slow and slow_cold (main cursor 1.17 mV against 245 mV hot), and under the
   planted DAC fault the dac bench, with its flip-flop left out, stopped at slow in its
   supply ramp, in the adder. On attempt 1's netlists the dac bench with its flip-flop had
   also stopped in the ramp on 2 of the 20 samples at typical (its slave hold pair held at
   balance), and with both clock inputs rising together on 2 of 20 at slow and 8 of the 24
   crossings.

Each stop is in a bench's start, not in the circuit's working point. A third attempt
should first give the drift, noise, pad and dac benches starts that do not depend on the
Newton path (nodesets written from the circuit, as the lane's), then repeat attempt 2.

## The ends deck's start

With slicer_ff as the adder's load, 1 or 2 of 20 samples at slow stopped on every trial
circuit, whatever start was tried. Without it every sample of five trial circuits ran,
and at slow its absence moved the range by at most 0.05 mV, so the deck leaves it out.
