# Trim bench: transient and operating point

The trim bench runs one transient a pass (the corner's temperature, 0 °C, 100 °C) and
stops it at the start of every slot, where the control section writes the DAC lines, the
trim short and the transmitter for the slot. A slot holds the clock while the DAC's
reference filter settles and ends with a burst of three clock cycles, of which the last
two decisions count. Each pass starts from its own operating point at code 128.

## First version

The first bench gave every slot 32 ns and a burst of eight cycles, with the clock held
with ckp high (master holding) between bursts, and read the offset by bisecting the
transmitter's level twice, from each preset decision.

- A run stopped with "Timestep too small" near 1e-22 s in the burst after a held
  stretch in which the decision flipped (typical, 127.76 ns, fourth trim step), with the
  trapezoidal rule. `method=gear` and `trtol=1` cured that at typical without mismatch.
- With a running divider clocking the demultiplexer load, the operating point failed at
  code 144 at typical and the transient stopped at the first clock edge at slow. The
  load now keeps its clock held at the divider followers' levels.
- Mismatch samples 1 and 2 at typical stopped with the time step too small within 3 ns
  of the first code change of 64 LSB, and at slow no operating point was found. A run
  without mismatch cost 820 CPU s at typical.

## Operating point

- With every node given a `.nodeset` from the bench's own start at typical
  (`make trim-nodesets`), direct iteration converges in about 20 steps at typical, at
  0 °C and on mismatch samples. The same start fails (direct iteration, gmin and source
  stepping, transient operating point) at a code 16 LSB away, so every pass starts at
  code 128 and moves to its codes in the transient.
- On the typical process at 100 °C those nodesets lead every method astray, and so do
  nodesets from the slow corner's 100 °C operating point. There only the thermal
  nodesets at 0 K with dynamic gmin stepping converge (about 15 CPU s). On the slow
  process at 100 °C it is the other way round: the full nodesets converge by source
  stepping and the thermal start does not. The deck picks the start by temperature and
  supply, through an `.if` on a parameter that `alterparam` sets before the pass's
  `reset`.
- `.options` inside an `.if` branch are applied whichever branch is taken, so the deck
  keeps one options line outside it.

## Memory of the held decision

With the clock held with ckp high (master holding) through the 23 to 32 ns of a code
change, mismatch sample 2 read zeros at code 136 through a burst of six cycles, where the
reading later put that code's flip 12.7 mV below the input. We hold the clock with ckp
low instead, so that the master tracks the input through the hold. That took the
disagreement on the same sample down to 0.7 mV but did not remove it (see below).

With ckp low and default `trtol`, the transient stopped at the first rising edge after
a held stretch ("trouble with xclk.xq4", time step 1.25e-21 s, typical, 61.8 ns).
With `trtol=1` and a 200 ps largest step it runs through.

## Reading

The reading bisects the transmitter's level for the flip once, over nine slots, with the
input settled for 1 ns before each burst. The earlier reading from two preset decisions
does not fit short bursts. With one preset decision, a held gap of 0.4 ns before the
counted decisions and ckp high, the two flips at typical without mismatch lay 9.5 mV
apart, which we put down to the memory above rather than to the flip-flop's hysteresis in
a running clock (0.39 mV in the first version). The figure is the mean of the highest input read as zeros
and the lowest read as ones, so the hysteresis itself is no longer printed.

## Cost

A pass of eight trim slots and ten reading slots at typical takes about 1100 Newton
iterations for a trim slot (about 400 time points, most of them in the 13 to 32 ns of
settling, held to 200 ps and `trtol=1`) and a few hundred for a reading slot. The hot
pass's start by dynamic gmin stepping adds about 15 CPU s at typical. On the slow
process each start at 100 °C first spends about 50 CPU s in failed gmin stepping before
source stepping converges. In one trim slot at typical, a largest step of 1 ns in place
of 200 ps cut the time points by a quarter and the iterations by an eighth.

| Run (deck of commit 29d1081) | CPU s |
|---|---|
| typical, no mismatch | 286 |
| slow, no mismatch | 311 |
| slow_cold, no mismatch | 234 |
| fast, no mismatch | 257 |
| typical, mismatch samples 1 and 2 | about 285 and 255 |

CPU seconds are those of the ngspice process, read while other runs shared the machine.
A sample costs about three times the 90 CPU s aimed at, against 12 to 14 CPU minutes
before.

## Still open

The bench runs through at every corner without mismatch, but its decisions near the
threshold follow their history across slots, so neither figure is a measurement of the
offset yet.

- On mismatch samples 4 and 6 at typical the trim read ones at code 120 after three
  slots of ones, and zeros at the same code and input two slots later, after three
  slots of zeros. The trim then ends at the code whose flip lies inside that band, and
  the reading, which starts at the idle input after zeros and then comes down from above
  through ones, finds the flip 0.03 to 0.09 mV above the idle input. Typical without
  mismatch and 11 of the 20 samples read so, where a trim by whole codes leaves
  anything up to one LSB. The printed residual is the edge of the band, not its middle.
- On sample 2 the trim read zeros at code 136 although the reading later put that code's
  flip 0.7 mV below the input, so there the band is at least 0.7 mV wide.
- At typical without mismatch, a run of short slots at code 128 with the short open
  read zeros 0.86 mV above the idle input after a slot of zeros, and again after
  32 ns held at that input with the master tracking, where the reading had found ones
  0.08 mV above it after ones. So the band there is wider than 0.8 mV, and 32 ns at the
  new input do not clear it.
- We suspect the self-heating of the slicer's devices, whose thermal time constants are
  far longer than a slot. In the logic each bisection step counts symbols over
  microseconds with noise at the input, so the hardware should settle near the middle
  of the band, which the noiseless bench does not. A reading that measures both edges,
  each after a preset of comparable length, would give the middle and the width. We did
  not build it.
- On samples 3 and 18 the hot pass found no operating point (dynamic and true gmin
  stepping, source stepping and the transient operating point failed from the thermal
  start), so those samples print no hot figure and signoff counts the run as failed.
- A sample costs about three times the 90 CPU s aimed at.

The 20 fixed-seed samples at typical (`signoff sim` with `--samples 20`, deck of commit
29d1081, schematic) make the band plain. Each figure sits where the reading's decision
first changed, on one of its bisection levels (5, 10, 20 and 40 mV at the transmitter
give 1.57, 3.15, 6.3 and 12.6 mV at the slicer input).

| Figure | Groups (samples) |
|---|---|
| residual_mv | 0.03 to 0.09 (1, 3, 4, 5, 6, 9, 11, 13, 15, 17, 20), 1.55 to 1.64 (7, 16, 18), 3.10 to 3.18 (2, 8, 10, 12, 14, 19) |
| hot_residual_mv | 0.04 to 0.05 (15, 19, 20), 0.66 (4), 1.56 to 1.57 (8, 9, 13), 2.56 (1), 3.10 to 3.20 (6, 7, 12, 16), 6.15 to 6.40 (2, 17), 10.7 to 12.9 (5, 10, 11, 14), none (3, 18) |

On sample 10 at 100 °C, for example, the reading read ones 12.74 mV below the idle input
after ones, then zeros at every level from 19.1 up to 12.87 mV below it after zeros, so
its figure of 12.80 mV marks the first change of decision and not the offset. The codes
at 27 °C and at 0 °C differed by one code on samples 8, 16 and 19, by two on samples 1,
5 and 11, and not at all on the rest.
