# DAC range below the row at the fast hot crossing

## Symptom

At crossing a of the note on crossed corners (ff, bcs HBT and passives, 100 C, 2.375 V and
1.14 V) the threshold DAC reached 293.11 mV at its smaller end, against at least 300 mV
for dac_range. Its LSB was 2.299 mV, the largest step 2.304 mV and the DNL 0.002 LSB, so the
DAC was linear and only its scale was low. The figures come from the dac bench's deck, as
signoff wrote it for that crossing, with the supply ramp shortened from 1 µs to 200 ns,
because the bench's own start stopped there (note on operating points at the crossed
corners), on the schematic netlists of commit 2a7d04c. The same change gave 308.168 mV and
2.4186 mV at typical and 308.453 mV and 2.4211 mV at crossing b, the figures of the
unchanged bench there.

A first attempt looked for the cause in the bandgap, the V_BG/R converter and the rppd
loads, which all track, and did not find it. Raising the scale by the 2.4% that crossing a
needed was rejected, because it would have put typical mismatch sample 8 above the step
limit.

## Cause

The sg13_lv gates on the idac line leak. The line holds about 42,000 µm² of thin-oxide
gate (255 units of 160 µm² in the current cells and 10 units in the reference diode, at
0.65 to 0.72 V), and its tunnelling current is taken from the reference current before the
diode sees it. The cells copy the diode, so the LSB falls by the fraction lost. We found it
with an operating-point deck of bias, the three DACs and the adder (outside signoff,
schematic, working tree of branch dac, before the fix), which reads the current of the
bias's output mirror and of the diode and the DAC's output at codes 0 and 255:

| Corner | 0 C | 27 C | 100 C |
|---|---|---|---|
| typical process, 2.5 V: current lost, LSB | 0.53%, 2.4225 mV | 0.73%, 2.4167 mV | 1.66%, 2.3874 mV |
| crossing a process, 2.375 V: current lost, LSB | 1.65%, 2.3949 mV | 2.31%, 2.3772 mV | 5.28%, 2.2968 mV |
| slow (ss, wcs), 2.375 V: current lost, LSB | 0.17%, 2.4246 mV | 0.23%, 2.4226 mV | 0.51%, 2.4102 mV |

One sg13_lv_nmos of 4 µm by 10 µm with its gate at 0.7 V draws 1.4 nA at ff and 27 C and
2.4 nA at 100 C. Without the lost current the LSB of all these points lies between 2.422
and 2.446 mV, so the leakage is the coefficient that moves the LSB at crossing a. It grows
with temperature and with the fast MOS process. The deck gives 2.2968 mV at crossing a,
where the bench gave 2.299 mV.

## Fix

- The reference diode has 40 units (160 µA of idac) in place of 10, so the same leakage is
  a quarter of the fraction. The bias cell's three DAC outputs are four copies of the V_BG/R
  current each (m=16), which adds 0.36 mA from vcc.
- The bandgap's R2 is 4.5% longer (141.2 µm), so V_BG rises 0.5% from 0 to 100 C against
  the remaining leakage and the V_BG/R mirror, which pull the LSB down when hot. Rb is
  1.5% longer (205.2 µm), so every current from the bias is unchanged at 27 C and gains
  0.5% from 0 to 100 C.
- The rppd legs are 16.11 µm long, for an LSB of 2.417 mV at typical as before, below the
  middle of the window because the worst typical mismatch sample steps 3.4% above its LSB.

The same deck with the fix reads (schematic, working tree of branch dac):

| Corner | 0 C | 27 C | 100 C |
|---|---|---|---|
| typical process, 2.5 V: LSB | 2.4165 mV | 2.4175 mV | 2.4134 mV |
| crossing a process, 2.375 V: LSB | 2.4083 mV | 2.4053 mV | 2.3829 mV |
| slow (ss, wcs), 2.375 V: LSB | 2.4123 mV | 2.4147 mV | 2.4162 mV |

At crossing a and 100 C 1.6% of the current is still lost. A first form of the fix tilted
the LSB with 10.6 Ω of rsil in series with each leg. It moved the LSB as well (2.412 mV at
typical, 2.382 mV at crossing a), but the two added resistors change every later mismatch
draw of the fixed-seed samples, and on the new draws typical sample 8 stepped 2.5104 mV
(dac bench deck of that sample, 594 CPU s), over the step row, while typical sample 1
reached only 301.03 mV. No scale met both, so the fix keeps the DAC's devices and tilts
V_BG. The dac bench's figures at the crossings and the mismatch runs are in the note on
crossed corners. The LSB still rises about 0.5% from the low to the high supplies, in the
ratio of the current cells to the diode; its cause was not found.
