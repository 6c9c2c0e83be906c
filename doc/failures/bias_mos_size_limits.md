# MOS fingers wider or longer than 10 µm

## Symptom

None in simulation: a 40 µm wide single-finger sg13_lv_pmos and a 20 µm long sg13_hv_pmos
simulated without any warning.

## Cause

The kit's xschem checks (libs.tech/xschem/xschem-drc, `fet_drc`) limit every MOS to a
finger width w/ng of at most 10 µm and a length of at most 10 µm, which is the range the
models were fitted over. Netlisting does not run these checks, so the limit only shows in
the xschem GUI or in layout.

## Fix

Split wide devices into fingers (`ng`) of 10 µm or less, with the kit's pre-layout
junction formulas for `as`, `ad`, `ps` and `pd` at that `ng`, and keep `l` at 10 µm or
less. For a weaker device, use a narrower one.
