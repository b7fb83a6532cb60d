# Frozen word and the loop's wander inside one code

## What failed

The ss ramps from -40 C at N = 24 (`tests/cases/model_ss.json`) reached
116 to 147 ps (seed 5) at the move from band 30 to 31 near 116 C. The phase
slid about 5 ps a cycle from the moment the hop froze the filter, before any
pulse, and the first short pulse then added 72 ps on top of a start at
-51 ps.

## Cause

The frozen filter ran on the mean code over about 8 cycles, rounded to a
whole code. The loop had sat at code -1 for 8 cycles of its wander inside
the code, so the mean rounded to -1, and the frozen integrator then ramped
by Ki a cycle where the drift at ss needs about a seventh of that. The word
was also frozen at one end of the wander, a tenth of an LSB off the mean,
which at ss is 0.13 MHz and 2 ps a cycle. The returns put the phase back but
not the frequency, and the short pulse's reading, worth N/8 times its slip,
took in part of the slide.

## Fix

The filter keeps running means of its word, over about 16 updates, and of
its integrator step, over about 32, and a frozen filter gives the mean word,
advanced by the mean's lag, and ramps by the mean step. Seed 5 then read
101.6 ps, and in the ff ramp at N = 24 from 125 C, seed 8, the phase held
within a few ps between a return and the next pulse. tb_filter's frozen case, which encoded the mean code, was replaced
by cases for the mean word.
