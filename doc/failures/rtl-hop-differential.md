# Hop stages measured against a window without a pulse

## What failed

`tests/rtl/tb_track.sv`: with each pulse's slip taken against the slip over
an equal window after it, (c1 - c0) - (c2 - c1), the first move had its step
within 0.01 MHz, but the next hop saturated and lock was lost. A first
version also doubled a negative code as an unsigned concatenation and
corrected one step by 33 LSB.

## Cause

Three readings of a whole-code TDC leave the difference up to 2 codes out, a
slip of 1.1 codes a cycle read as 0, and the rule that lengthens the next
pulse after a small slip then took it to 4 cycles, which slipped 7 codes.

## Fix

The differential windows were dropped. With the filter frozen on the mean
code the baseline slips too little to need them, and a single difference
keeps the 1-code reading error. The concatenation went with them.
