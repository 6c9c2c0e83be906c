# Statistical eye read 0.13 mV short on a single cursor

## Symptom

The first statistical eye gave 252.86 mV for every sub-eye of a flat one-cursor pulse at
800 mVppd, 1 mV rms noise and BER 1e-12, against 252.99 mV from the Q function
(2 · 133.33 mV − 2 · 6.84 · 1 mV). The test of known answer, with a tolerance of 0.1 mV,
failed.

## Cause

Two errors of the voltage grid added up, both about 0.07 mV in height at a bin of σ/5:

- Each level's atoms are split between the two nearest output bins, which spreads them by
  up to a quarter of a bin squared in variance and so widens the noise a little.
- The BER was read at bin centres, counting half of the bin's own mass as above the
  threshold. At 6.8 σ the Gaussian falls by a factor of four across a σ/5 bin, so most of
  that bin's mass lies on its inner side and the half was a poor guess.

## Fix

We read the BER at the bin edges, where a bin-integrated Gaussian kernel gives the tail
exactly for an atom at a bin centre, and halved the output bin to σ/10. The same case now
reads 0.012 mV short, and the test holds it to 0.05 mV. The eye takes about 2 s a CTLE
code.
