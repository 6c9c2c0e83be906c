# The PRBS checker's path was 52 gates deep

## Symptom

The first synthesis of islenta_logic to Yosys' generic cells (`make synth`, then `ltp
-noff`) gave a longest path of 52 cells, from the checker's predictor state through the
error count of a word into the lock trial's error sum. A word clock is 8 ns, and the
OpenROAD flow still has to place, route and derate the design at the slow corner. The same
checker took 2 ms of Icarus time a word clock, so one training of about 17,500 words cost
35 s of simulation before any model ran.

## Cause

Three chains were written as chains:

- each predicted MSB was the recurrence m[k] = m[k−7] xor m[k−6] unrolled from the state,
  so the last symbols of a word sat about 28 XOR gates deep;
- each count of ones was 127 additions in a row;
- the lock trial added the word's error count to its sum in the same clock.

## Fix

- Each predicted symbol is now the parity of the state bits that a constant table names,
  computed once at elaboration, which is at most three gate levels.
- The counts are an adder tree written on whole 128-bit vectors, with masks that leave the
  top bit of every field clear, so no carry crosses a field.
- The lock trial sums the registered counts and skips the first word of the trial.

The checker alone now synthesises to 27 levels (4906 cells before, 5486 after), and the
longest path of the whole design is 39 levels in the sequencer's search step. Icarus runs
the design at 0.39 ms a word clock, measured on 2000 words of random input.
