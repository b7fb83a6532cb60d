# Band steps used away from where they were learned

## What failed

`tests/rtl/tb_track.sv` (Icarus, behavioural plant, N = 20, a drift ramp at
twice the specified rate) with one step table and steps as learned:

- the first move up, at -5.6 % drift, used a step 2.16 MHz off;
- the step refined after it was 1.1 MHz off;
- the second move up lost lock once;
- on the ramp back, the move down used the step refined on the way up and
  was 3.2 LSB off, with 3 saturated codes.

## Cause

A step in fine LSBs depends on where it is taken, because the fine step of
each band differs from its neighbour's by about the step's share of the
frequency. A step learned at mid fine at the cold start differs from the one
that a move up needs near fine 112, from the one that a move down needs near
fine 16, and from either after a drift. Besides, the integrator kept
following the drift during the 2 us settling window, which added about
0.6 LSB to every refined step.

## Fix

- Two tables, one for moves up and one for moves down.
- Steps are stored as they would be at the cold start's frequency and used as
  S (1 - d), with the drift d taken from the fine word unwrapped over the band
  moves and the FLL's Kf / f0. This takes a fine step in proportion to the
  band's frequency, as in the plant.
- The integrator's change over the 2 us before a move is taken off the
  refined step.

The same run then used every step within 0.24 MHz and refined it within
0.41 MHz, with no saturated code and no loss of lock.
