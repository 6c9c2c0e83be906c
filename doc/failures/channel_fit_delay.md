# Channel fit stalls when the delay taken out is too long

## Symptom

The vector fit of the stripline block, with the delay taken out, stayed at 6 to 8 % rms
error for every order we tried between 6 and 16 poles. It ran into the 100-iteration limit,
came out non-passive in bands between 0.5 MHz and 400 MHz, and skrf's passivity enforcement
gave up on it. After the first fix below it still stalled near 2 %, and 24 or 32 poles made
the model worse between the fit samples.

## Cause

We first took the delay at the permittivity of the top of the band (40 GHz, 4.08). With a
wideband Debye dielectric the permittivity keeps falling above the band, to 3.88 in its
high-frequency limit, so the line's impulse response starts about 20 ps before that delay.
The de-embedded block then has a precursor (3 % of the S31 energy sat at negative time in
an inverse FFT), and no stable pole can follow it.

A smaller non-causal part remains whatever delay is chosen. At low frequency the line's
impedance climbs well above any fixed T line impedance (odd mode 53 Ω at 100 MHz and 61 Ω
at 10 MHz, against 50.6 Ω at 1 GHz). The block in front of the T lines could correct the
echoes of that mismatch only ahead of time, so this part sits in the block's far-side
reflection.

## Fix

- The delay is taken from the high-frequency limit of the permittivity. The transmission
  terms of the block are then causal and fit in 16 poles.
- The T lines carry the even and odd modes at the line's own impedances at 1 GHz (two
  lines to ground and one across the pair), so the mismatch that remains is small.
- The fit uses log-spaced samples below 1 GHz and 391 linear ones above. A fit on the full
  10 MHz grid took several minutes and was no better.

The remaining error shows in the far-end reflection, about 0.05 in SDD22 near 250 MHz,
while SDD21 stays within 0.003 of the line.

## FFT reference for tests

A pure delay is a poor known answer for the pulse check, because the trapezoid's spectrum
falls only as 1/f², and cutting it at 200 GHz still leaves 2 % ringing at the corners. The
test channel in `tests/cases/channel_delay.sp` adds a 0.5 pF load to each side, a pole at
12.7 GHz, and the FFT then agrees with ngspice within 0.1 %.
