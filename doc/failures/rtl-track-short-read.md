# Short tracking pulses against a turning drift and a spoilt step

## What failed

`tests/rtl/tb_track.sv`, with tracking's hops starting with a short pulse:

1. With every pulse's slip read from the code 3 cycles after the pulse was
   set, the move as the drift turns refined its step 3.0 MHz off, saturated
   3 codes and lost lock.
2. With the short pulse kept to the first move in each direction, and later
   moves starting with a whole cycle, the case with every step set 5 LSB off
   saturated 3 codes in one move (8.3 MHz off at D = 28 ps, about 6 codes in
   a whole cycle) and lost lock.

## Cause

1. For a whole pulse the later reference adds nothing, because its slip is
   large against the slide of the frozen word, and the reading then comes
   from a code that has already moved with a drift that turned.
2. A step 5 LSB off on a whole first cycle sits at the edge of the TDC's
   range, as it did before, and the later moves had lost the short pulse's
   margin.

## Fix

Every tracking hop starts with a short pulse, and only a short pulse reads
its slip from the code 3 cycles after the set. Whole pulses read from the
code as they are set, as before. All tracking cases then pass, with the move
as the drift turns refined 0.46 MHz off and no saturated code in the
spoilt-step case.
