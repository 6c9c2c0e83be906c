# npn13G2 mismatch does not shrink with Nx or m

## Symptom

A 40-sample mismatch run of the bandgap gave a V_BG sigma of 26 mV (2.5%), about five times
the hand estimate for a 1:8 core.

## Cause

The kit's mismatch library gives each npn13G2 instance one area factor,
`qarea = agauss(1, 0.1)`, which scales Is by 10% sigma (about 2.6 mV of VBE). The factor
does not depend on Nx, and an instance with `m=8` is still one draw. A 1:8 pair built as
one device against one `m=8` device therefore carries the full 3.7 mV of ΔVBE mismatch,
which the bandgap multiplies by 1 + R2/R1.

## Fix

We place the units as vectored instances (`Q1[7:0]`, `Q2[63:0]`, `Q3[7:0]` in xschem),
which netlist as separate instances with their own draws. The HBT share of the V_BG sigma
fell to 6.6 mV. Any pair whose offset matters (slicer inputs, the trim bench) sees the
same model, so its sigma only averages down with separate instances.
