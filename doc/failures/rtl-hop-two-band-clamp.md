# Two-band hop clamped to one step's width

## What failed

`tests/rtl/tb_stepcal.sv` at N = 24, band 26 (plant 0, and Kf = 1.33 MHz at
1.2 GHz): the step up came out 24.5 LSB against 39.5, the switch back to the
found band left the TDC saturated for over 1700 codes, and STEP_CAL never
ended.

## Cause

STEP_CAL's second hop goes from the band below to the band above, two bands,
with a jump of twice the step, 66 to 79 LSB there. The hop's word was right,
but its magnitude went through the same 12-bit limit as a single step, 64 LSB,
before the learned step down was taken off it.

## Fix

The hop's magnitude is kept in 13 bits and limited only after the step down
is taken off. Both steps then came out within 0.1 MHz in those cases.
