# Trained thresholds read 12 % off the statistical eye

## Symptom

On the synthetic typical corner at CTLE code 3, the logic trained the codes 36, 129 and 217.
Less the slicer offsets, those thresholds sat within 0.4 % of the centres of the noiseless
PRBS7 sub-eyes, but 7.3, 3.7 and 12.0 % of a sub-eye off the centres of the statistical eye
at 1e-12. A threshold_error_pct row judged on the statistical eye would read 12 % for a
training that is as good as PRBS7 allows. These are model figures, from the logic bench
run at commit ddddb31.

## Cause

Two things differ between the eyes.

- The statistical eye drew levels with a mean of zero and removed no baseline. The slice
  and the cycle model receive PRBS7, whose mean (3/127 of a level, 3.15 mV launched at
  800 mVppd) the 100 nF couplings hold, so every level sits 2.7 mV lower at the slicer
  input on this corner.
- PRBS7 sends each level about 32 times in its 127 symbols. The largest and smallest
  samples on either side of a threshold come from a few symbol histories, so the PRBS7
  sub-eyes are about twice as tall as the statistical ones at 1e-12 and their centres are
  not where the statistical eye puts them. On this corner they sit 5.1 to 7.6 mV from the
  centres of the statistical eye with its baseline. A copy of the corner file with a linear
  DC curve gave 4.7 to 7.3 mV, so the CTLE's compression is not the cause.

## Fix

Partial. The statistical eye now removes the PRBS7 mean through the sum of the cursors at
each instant, the same baseline as the PRBS7 eye and the cycle model, and `python -m model eye`
prints it (`baseline_mv`). With the same codes the errors became 11.1, 7.3 and 8.2 %, from
`python -m model eye --train` on a `make -C logic train` of that corner. The pattern part
stays. It is not an error of the training, because the logic counts PRBS7 errors. At CTLE
code 2, where `python -m model choose` finds the widest phase window, a training on the
synthetic corner as refitted from its transfer files gave 4.1 %.
