# The PRBS checker was deep, then slow once locked

## Symptom

The first synthesis of islenta_logic to Yosys' generic cells (`make synth` with `ltp
-noff`) gave a longest path of 52 cells, from the checker's predictor state through the
error count of a word into the lock trial's error sum. A word clock is 8 ns, and the
OpenROAD flow still has to place, route and derate the design at the slow corner.

The version that fixed the depth made the logic bench slow. One training on the cycle
model took about a minute of CPU and the whole bench 7.9 CPU minutes, nearly all of it in
Icarus while the checker was locked. This note first gave 0.39 ms a word clock for that
version, but the figure was measured on random input, where the checker never locks.

## Cause

Three chains were written as chains:

- each predicted MSB was the recurrence m[k] = m[k−7] xor m[k−6] unrolled from the state,
  so the last symbols of a word sat about 28 XOR gates deep;
- each count of ones was 127 additions in a row;
- the lock trial added the word's error count to its sum in the same clock.

The first fix made each predicted symbol the parity of the state bits that a constant table
named. In Icarus that is 199 part-selects of a 1393-bit constant and 384 single-bit writes,
evaluated whenever the state changes. On random input the state stays at zero and the
prediction is never evaluated again, while a locked checker changes its state every word.
The counts also ran about three times a word clock, once for each expected vector that
changed.

## Fix

- PRBS7 repeats every 127 symbols, so the checker holds one period of predicted MSBs in a
  127-bit register and rotates it by one symbol a word. The expected bits of the three
  slicers are slices of that register and need no gate. At a lock the seed is expanded
  into a period as the XOR of seven constant columns, at most three gate levels.
- The counts are an adder tree written on whole 128-bit vectors, with masks that leave the
  top bit of every field clear, so no carry crosses a field. Verilator and read_slang both
  accept `$countones`, and Icarus runs it faster, but read_slang turns it into 127 chained
  additions that ABC brings only to 33 levels for one 128-bit count, against 22 for the
  tree. We keep the tree, which costs Icarus about 0.06 ms more a word clock.
- The prediction and the counts share one process, so Icarus runs the counts once a word
  clock.
- The lock trial sums the registered counts and skips the first word of the trial.
- The sequencer decodes its lock request apart from the sequence block. With the wider
  period register, ABC had put the request at the end of a 40-level path from the search's
  failure logic.

## Results

The cells and levels are those that `make synth` prints (`ltp -noff` on the flattened
design), and the same steps on prbs7_check alone. The checker's cells include the bubble count
that alignment now uses, one more 128-bit count. The Icarus figure is the time of the
checker test's 5000 locked words (`make checker`), less that of a run without them. The
earlier RTL ran the same words without reading TRIAL, which it does not have. Training and
bench times are CPU times on the synthetic typical corner, builds included, of `make train`
at commits 0278bee and 6c738cf and of `make bench` at ddddb31 (four cases at a time) and
6c738cf (two at a time).

| Figure | Before | After |
|---|---|---|
| prbs7_check cells, longest path | 5486, 27 | 6873, 24 |
| islenta_logic cells, longest path | 11177, 39 | 12684, 39 |
| Icarus, a locked word clock | 3.3 ms | 0.26 ms |
| one training | 57 CPU s | 18 CPU s |
| logic bench | 7.9 CPU min | 2.7 CPU min |

By a profile of one run and the rate above, a training now spends about 8 CPU s in the
cycle model (its statistical eye included) and 4 s in Icarus, and the rest in cocotb and
the builds.
