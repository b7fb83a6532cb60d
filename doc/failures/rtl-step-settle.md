# Learned band steps taken before the integrator settled

## What failed

`tests/rtl/tb_stepcal.sv` (Icarus, behavioural plant, three corners, N = 16
to 24): every step to the band below came out 0.16 to 0.35 MHz small and
every step to the band above 0.17 to 0.34 MHz large, always in opposite
directions.

## Cause

STEP_CAL took the found band's integrator on its first cycle, right after
REACQUIRE. The pull-in from code -7 at the end of GAIN_CAL, at the
acquisition gear, had moved the integrator by about 4 Ki times the sum of
the codes, a few tenths of an LSB, and it was still giving that back. Both
learned steps are differences from that one value.

## Fix

STEP_CAL waits 32 cycles at the acquisition gear before it takes the found
band's integrator. The same bench then gave every learned step within
0.06 MHz of the plant's.
