# Tracking hop: the short pulse read too coarsely for the first whole pulse

## What failed

1. With the hop gain and the mean-word freeze but the short pulse read once,
   the ff ramp at N = 24 from 125 C, seed 4, reached 182.3 ps.
2. With the short pulse repeated while it slipped more than a code, the ss
   ramps from -40 C at N = 24 still reached 149.3 ps (seed 2) and 141 ps
   (seed 1).
3. With the hop gain removed from that design, the ff ramp at N = 24 from
   125 C, seed 1, lost lock.

## Cause

1. The short pulse read 3 codes and corrected the jump by 7.6 LSB with the
   hop gain still at 1, twice what was needed. The return after it, on the
   same gain, left the phase at code -2 (+43 ps), and the first whole pulse
   slipped 6 codes from there. The gain can only be judged from a second
   stage.
2. At ss, D is 39 ps and a code is a large step. A short pulse read 1 code
   for a true slip of 1.8 (the TDC's offset there is -0.35 LSB), so the jump
   stayed 5 LSB off, and the whole pulse, 3 times longer at N = 24, slipped
   3 codes (116 ps) from -24 ps.
3. The correction on a slip gain 1.7 times low overshot at every stage.

## Fix

After a short pulse within a code comes a burst of two short slots a
reference cycle apart, read as one slip over 16/N cycles and repeated while
it slips more than a code, so the first whole pulse is at most 1.5 times the
last length read at N = 24. Whole pulses start only at code 0 until two
returns have failed. With these, ff seed 4 read 56 ps, and ss seeds 1 and 2
read 118 and 112 ps. The hop gain stays.
