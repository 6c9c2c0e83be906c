# DAC bench finds no operating point on some mismatch samples

## Symptom

In a 20-sample mismatch run of the dac bench at the slow corner (`signoff sim`, which ran
the samples at every corner, while `signoff run` runs them at typical), three samples (6,
12 and one more) stopped with "Transient op failed, timestep too small" after gmin and source
stepping, so the mismatch rows have no figure there. The nominal run and the other 17
samples converge, and so does every sample at typical, slow_cold and fast.

## Cause

Not found. The first Newton iteration already reports "The temperature limiting function
received NaN" from the npn13G2 self-heating network, and from then on every node of the
bias cell is NaN, so gmin and source stepping cannot recover. We have not traced which
device produces the first NaN.

## What we tried

Runs of the operating point alone at slow, seeds 6 and 12:

| Change | Seed 6 | Seed 12 |
|---|---|---|
| `.nodeset` on refp and refn near their code-0 levels | fails | not run |
| `.nodeset` on the bias nodes, vtail, ctap, refp, refn and the summer outputs | fails | converges |
| the same with `.option itl1=1000 gmin=1e-10` | fails | not run |
| `.option itl1=1000` alone | fails | not run |

The deck is unchanged until a fix holds on every failing sample. The same NaN stops the
whole slice at the slow corner, as described in the note on that corner's operating
point.
