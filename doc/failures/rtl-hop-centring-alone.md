# Tracking hop: centring before every pulse, and no more

## What failed

With every whole pulse of a tracking hop started within a code of zero (up
to two returns a stage) and whole pulses only doubling, the ff ramp at
N = 24 from 125 C, seed 5, read 164.1 ps, worse than the 153.6 ps before.

## Cause

The first whole pulse started from code 0 and slipped 6 codes (145 ps) in
one cycle. The short pulse before it had read 3 codes over one fclk period
(a third of a cycle at N = 24) for a true slip of about 2, and corrected the
jump by 7.8 LSB where 3.6 was needed: the reading was a code high, and the
slip gain was about 1.7 times low at fine 15 after cooling (failure note on
the whole pulse from code -2). The whole pulse is 3 times the short one, so
that error came out three times larger. Centring bounds where a pulse
starts, not how far it slips.

## Fix

Kept the centring and the doubling, and added the hop gain, the repeated
short pulse and the burst (failure note on short readings).
