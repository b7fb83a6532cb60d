# Counted band steps from short search windows

## What failed

Cold starts around the behavioural plant (Icarus, three corners, N = 16 to
24) locked 27.5 to 33.2 us after the enable. STEP_CAL took up to 414 cycles,
and its counted pre-jumps missed the learned steps by up to 5 LSB.

## Cause

The search keeps the count of every band it probed, and the counted step to
a neighbour of the found band came from whichever count it had, even from a
32-cycle probe, where one count is 12.5 MHz. A pre-jump that far off
saturates the TDC until the integrator has caught up.

## Fix

A neighbour's 32-cycle count is used only when neither neighbour has a
64-cycle count, and a neighbour without a usable count takes the other's
step. The same cold starts then locked in 28.2 to 32.1 us.

This is a partial fix. A 64-cycle count is still 6.25 MHz, about 4 LSBs at
0.8 GHz, and STEP_CAL still saturates the TDC for up to 162 codes in
tb_stepcal (listed in the logic block note under open points).
