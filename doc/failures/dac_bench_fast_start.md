# DAC bench stops in the supply ramp at fast

## Symptom

Once the reference stacks on idac1 and idac2 grew from 40 µm to 160 µm (commit 1ccc96d),
`signoff sim signoff/islenta.toml dac --corner fast --samples 0 -j 1` stopped after two
seconds at 0.868 µs, inside the 1 µs supply ramp, with "The temperature limiting function
received NaN" and "Timestep too small ... trouble with xff.xq12". Typical, slow and
slow_cold still ran through. At commit 290437c, with the smaller stacks, fast had met
(range 308.45 mV, step 2.4201 mV).

## Cause

Two things came together in the ramp.

The start was exactly balanced. The drive follows v(refp,refn), and the nulling integrator
started at zero, so the adder and the flip-flop had no input at all while their tails came
up. We printed the deck's nodes up to the stop at fast (schematic, branch h-dac before the
fix):

| Time (µs) | vtail (V) | bn − bp (V) | mp − mn (V) | qp − qn (V) |
|---|---|---|---|---|
| 0.787 | 0.102 | 1.3e-4 | 1.3e-10 | 1.7e-13 |
| 0.829 | 0.198 | 3.0e-3 | 5.1e-8 | 1.6e-9 |
| 0.868 | 0.297 | 2.9e-2 | 1.7e-6 | 4.1e-7 |

The clock buffer takes its tail from the same line, so while vtail rose the clock had not
yet steered the latches (bn − bp was 3 mV at 0.83 µs). The differences in the flip-flop
grew out of rounding noise, by a factor of 30 to 250 in 40 ns, as the tails came up.

Starting the integrator off balance let fast through, but mismatch sample 1 at typical then
stopped at 0.902 µs with the same messages. Whether a run stopped depended on the details
of the ramp. We ran the first slot of the bench, with the bench's own tran line stopped at
8 µs, at the four corners and on the 20 mismatch samples at typical (24 runs a start,
schematic, branch h-dac):

| Start | Runs that stopped |
|---|---|
| 1 µs ramp, integrator from 0 (the former bench) | fast |
| 1 µs ramp, integrator from 20 mV | sample 1 |
| 2 µs ramp, integrator from 0 | slow, samples 5, 9, 12 |
| 2 µs ramp, integrator from 20 mV | slow, fast, sample 12 |
| 0.2 µs ramp, integrator from 20 mV | slow_cold, fast, sample 19 |
| 1 µs ramp to 80%, the rest over 8 µs | sample 7 |
| common mode of the source ramped after the supplies | fast, sample 1 |
| operating point, no ramp | slow, sample 7 (no operating point) |
| 1 µs ramp, integrator from 20 mV, `rshunt=1e12` | none |

Every one of the 15 runs that stopped printed the NaN message, and none of the 177 that
ran through did. Two of them (fast with the former start, sample 12 with a 2 µs ramp) also
reported a singular matrix at the inner node of the adder's emitter resistor
(`n.xadd.xre2.nr1#i1`, an r3_cmc node). We did not find which element first produced the
NaN. The larger stacks load idac1 and idac2 with four times the gate capacitance, which
changes how the bias comes up, and we did not trace that further either.

## Fix

The bench now starts the integrator's capacitor at 20 mV (`ic=20m`, which `uic` honours),
so the adder and the flip-flop come up with a definite input, and ties every node to
ground through 1 TΩ (`rshunt=1e12`), with which none of the 24 starts stopped. The shunt
is a workaround for the solver, not a change to the circuit. The integrator comes in
at slot 4 as before.

Whole runs, `signoff sim signoff/islenta.toml dac --samples 0 -j 1` (schematic, branch
h-dac, one process each on the shared host, so the CPU seconds vary with its load):

| Corner | Bench | range_mv | step_mv | CPU s |
|---|---|---|---|---|
| typical | former | 308.2220777 | 2.4186125 | 103 |
| typical | integrator from 20 mV | 308.2220796 | 2.4186156 | 106 |
| typical | fixed (alongside the fault run) | 308.2224695 | 2.4186228 | 132 |
| slow | former | 308.0220715 | 2.4174577 | 113 |
| slow | integrator from 20 mV | 308.0220738 | 2.4174569 | 119 |
| slow | fixed | 308.0223963 | 2.4174594 | 123 |
| slow_cold | integrator from 20 mV | 307.5665895 | 2.4141195 | 115 |
| slow_cold | fixed | 307.5670438 | 2.4141177 | 107 |
| fast | integrator from 20 mV | 308.4490468 | 2.4200942 | 109 |
| fast | fixed | 308.4494334 | 2.4201019 | 125 |

With `--corner typical --samples 20 -j 2` the fixed bench ran through the nominal run and
all 20 mismatch samples (3283 CPU s for the 21 runs, two at a time). The largest step is
2.495832 mV (sample 8) and the smallest range 301.1532 mV (sample 1).
