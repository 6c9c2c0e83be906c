# DAC bench stops in the supply ramp at fast

## Symptom

Once the reference stacks on idac1 and idac2 grew from 40 µm to 160 µm (commit 1ccc96d),
`signoff sim signoff/islenta.toml dac --corner fast --samples 0 -j 1` stopped after two
seconds at 0.868 µs, inside the 1 µs supply ramp, with "The temperature limiting function
received NaN" and "Timestep too small ... trouble with xff.xq12". Typical, slow and
slow_cold still ran through. At commit 290437c, with the smaller stacks, fast had met
(range 308.45 mV, step 2.4201 mV).

## Cause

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
grew out of rounding noise, by a factor of 30 to 250 in 40 ns, and the time step collapsed
on that growth. Whether a run met this depended on where in the ramp the tails came up.
The larger stacks load idac1 and idac2 with four times the gate capacitance, which changes
how the bias comes up. We did not trace that further. The same deck ran through the start
at fast with ramps of 0.5, 2 and 4 µs, which is no fix.

## Fix

The integrator's capacitor starts at 20 mV (`ic=20m`, which `uic` honours), so the drive
sits 19 mV off the threshold while the supplies ramp and the adder and flip-flop come up
with a definite input. The integrator comes in at slot 4 as before and nulls the adder
long before the first measured slot. With a start of −20 mV the start at fast also ran
through.

Schematic runs on branch h-dac, one process each, `signoff sim signoff/islenta.toml dac
--samples 0 -j 1`:

| Corner | Deck | range_mv | step_mv | CPU s |
|---|---|---|---|---|
| typical | before the fix | 308.2220777 | 2.4186125 | 103 |
| typical | fixed | 308.2220796 | 2.4186156 | 106 |
| slow | before the fix | 308.0220715 | 2.4174577 | 113 |
| slow | fixed | 308.0220738 | 2.4174569 | 119 |
| slow_cold | fixed | 307.5665895 | 2.4141195 | 115 |
| fast | fixed | 308.4490468 | 2.4200942 | 109 |

A flip of the clock during the start, so that the slave holds a full bit, was also tried.
It moved the thresholds of the first 66 slots at typical by at most 0.005 µV, but at some
slot lengths the run stopped at the flip itself, so it was left out.
