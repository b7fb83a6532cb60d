# Settling run at the analog truncation tolerance

## What failed

The settling run's XSPICE devices make ngspice cut trtol from 7 to 1, and its
reference buffer and TDC then run at steps near 10 ps around every edge. With
`xtrtol=7` (trtol back at 7) the 3 us run at tt took 7.3 CPU minutes against
15.7 on the same loaded machine, but the phase error moved against the run at trtol 1, from the same fit and
reference edges, at every corner:

| | tt | ss | ff |
|---|---|---|---|
| phase error before the step (ps), trtol 1 | -1.3 | +0.7 | -0.9 |
| the same, xtrtol=7 | -8.2 | +8.2 | -8.9 |
| mean over 2.5 to 3 us (ps), trtol 1 | 9.2 | -0.5 | 13.4 |
| the same, xtrtol=7 | 16.2 | 1.2 | 11.3 |
| settling time (us), trtol 1 | 1.341 | 0.361 | 1.601 |
| the same, xtrtol=7 | 1.481 | 0.421 | 1.661 |

The ff run with xtrtol=7 also had bypass on, which alone moves none of these
figures by more than 1.5 ps or 1 ns.

## Cause

The offset before the step is the same in every cycle, so it is a shift of the
point where the TDC reads zero, not the wander of the loop. At trtol 7 the
steps through the TDC's lines and the reference buffer's edges grow to tens of
picoseconds, beside a TDC step of 22 to 37 ps, and the 1 ns step limit of the
settling run does not hold them back. xtrtol=2 still moved the phase error
before the step at tt by 2.4 ps.

## Fix

The settling run keeps trtol at 1 and takes bypass alone. The whole deck of the
pair runs at `xtrtol=2`, where its T/50 step limit bounds the steps and the
pair's figures are judged on the difference of its two runs.
