# Tracking hop at ff: a whole pulse from code -2 on a stale slip gain

## What failed

The logic bench's ramps on the project's ff set (`tests/cases/model_ff.json`),
N = 24, round trip from 125 C, seed 5, reached 153.6 ps on the way down. The
limit is 150 ps. The other 39 ff ramps (seeds 1 to 10, N = 16 and 24, both
starts) read 49 to 118 ps, and the ten ss ramps from -40 C at N = 24 read
94 to 147 ps.

## Cause

At 3 C the loop moved from band 22 to 21 at fine 15.5. The hop centred the
phase once a stage, so its four-cycle pulse started from code -2 (+45 ps).
The step was still about 0.7 LSB off and slipped about 30 ps a cycle, and the
phase sat at 150 ps for the five cycles before the return. The step was off
because the slip gain, from GAIN_CAL at 125 C near mid fine, was about 1.7
times too small there: the fine step near code 15 is 1.23 of its mean, and
Kf rises and D falls as the die cools. Each stage's correction overshot by
70 %, so the slips of the 1, 4 and 8-cycle pulses alternated in sign and did
not shrink. A pulse 4 times longer than the one read before also turns a
reading error of one code into four.

## Fix

Tracking's hops now start every whole pulse at code 0, grow their pulses only
by 2 and only after a slip within a code, repeat the short pulse while it
slips more than a code and follow it with a burst of two short slots, correct
the slip gain from the change of slip rate between stages, and freeze the
filter on its mean word. The attempts on the way are in the failure notes on
centring alone, on a frozen word and the loop's wander, on short readings
and on hops that moved the band unrefined. The same ramp then read 63 ps.
