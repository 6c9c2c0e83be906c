# Adder gain at zero threshold against its gain at the range ends

## Symptom

thr_adder had a gain of 0.52 at zero threshold against the budget of at least 0.7, so
the flip-flop's offset and its sample pair's noise were doubled at the slicer input. The
budget also asks for at least 0.4 at ±300 mV, with the output common mode near
vcc − 0.2 V.

## Cause

Both pairs steer the same fraction y of their tail at the crossing, so the gain is
R_L I_T / (2 V_T / (1 − y²) + I_T R_E), and R_L I_T is the 0.2 V load drop that the
output common mode fixes. Less R_E raises the gain at zero but lets y approach 1 at
±300 mV, where the gain then falls. With a 0.2 V drop the gain at ±300 mV peaks near
0.44 (R_E near 140 Ω), where the gain at zero is 0.52, and 0.4 at ±300 mV allows at most
about 0.65 at zero. Both budgets together need a drop of about 0.215 V, which lowers the
flip-flop's data pairs and puts its clock pairs further forward.

Lighter degeneration also makes the DAC's end steps follow the ratio of the two tails,
as the note on the adder's linearity found with 98 Ω.

## Fix

We kept the gain at zero, which sets the middle slicer's noise and offset, and the
outer slicers' gain at their thresholds near ±200 mV. The emitter resistors went from
141 Ω to 92 Ω (rppd 12 × 4 µm). Each pair device is 12 instances (was 8) for a smaller
offset, and each tail is ten sg13_lv devices of 10/2 µm with m = 2 (was four of 4/0.5 µm
with m = 5), whose larger area keeps the tail ratio error, and with it the end-step
error, near what it was.

Adder gain at the crossing, a DC sweep of thr_adder alone from a reference current into
one unit tail at the bias cell's current of each corner, inputs at vcc − 0.4 V and
references at vcc − 0.4225 V (schematic, working tree of branch slicer, a design run):

| Corner | 0 mV | ±200 mV | ±300 mV | load drop (V) |
|---|---|---|---|---|
| typical, 141 Ω (before) | 0.525 | 0.499 | 0.440 | 0.198 |
| typical | 0.749 | 0.628 | 0.289 | 0.202 |
| slow | 0.698 | 0.557 | 0.254 | 0.185 |
| slow_cold | 0.774 | 0.682 | 0.394 | 0.223 |
| fast | 0.766 | 0.648 | 0.283 | 0.206 |

The gain at ±300 mV misses its budget at every corner, and at slow the gain at zero
reads 0.698, at the budget's edge.

Threshold error at the range ends on 12 mismatch seeds of the same run (slope of the
threshold against V(refp, refn) between 280 and 300 mV, less one):

| Adder | nominal | spread over 12 seeds |
|---|---|---|
| 141 Ω, tails of 4/0.5 µm (before, 10 seeds) | −0.3% | −1.2 to +0.9% |
| 97 Ω, tails of 4/0.5 µm (10 seeds) | −2.0% | −8.4 to +5.6% |
| 92 Ω, tails of 10/2 µm | −1.6% | −4.1 to +2.4% |

The nominal error comes from the 22.5 mV between the input and reference common modes,
which the tails' output resistance turns into a tail ratio. The dac bench at typical on
the new adder (`signoff sim signoff/islenta.toml dac --corner typical`, schematic) reads
range_mv 308.10 and step_mv 2.4281, against 308.17 and 2.4186 before. Its 20 mismatch
samples were not run.

## Tail drain voltage

Less emitter degeneration lets the tail's drain follow the higher base of a steered pair
more closely. The headroom bench at typical (`signoff sim signoff/islenta.toml headroom
--corner typical`, schematic, working tree of branch slicer, 1500 CPU s of operating point)
now reads headroom_lv 1.2383 V on the reference tail of the lower slicer's adder
(xs0.xadder.xtr[9], clock low, input −3), against 1.200 V on another device before. A DC
sweep of the adder alone puts its tail drain about 0.1 V higher at fast than at typical
for the same input, which would bring it near or over 1.32 V there. The headroom bench at
fast ran into its 30-minute time-out on the loaded machine and gave no figure, and at
slow_cold it reads 1.140 V on a DAC device, as before. A resistor between each pair's
emitter node and its tail, which drops the tail current without touching the gain, is the
likely mend and has not been tried.

## Withdrawn: the DAC's steps with mismatch

The 92 Ω adder then took 60 Ω rppd between each pair's emitter node and its tail, which
kept the tail drain under the lv limit at fast (a DC deck of bias and adder at ±150 mV a
side read 1.193 V on the drain, 1.335 V without it; headroom bench at fast, schematic, main
after the merges: headroom_lv 1.2606 V). But the 20 mismatch samples of the dac bench at
typical on that circuit (`signoff sim signoff/islenta.toml dac --corner typical`, main after
the merges, schematic) read steps of 2.3986 to 2.7314 mV, eight of them over the 2.5 mV
limit, and ranges of 299.76 to 313.87 mV, one under 300 mV. The steps at the range ends
follow the adder's mismatch once its gain falls to 0.29 there, as the table above predicts.
We went back to the 141 Ω adder, whose gain is 0.52 at zero and 0.44 at ±300 mV. The zero
threshold's gain of 0.7 and the ends' 0.4 both need a larger load drop, which is the next
attempt. The offset's share from the flip-flop falls with its master pairs of ten
instances a side, which stay.
