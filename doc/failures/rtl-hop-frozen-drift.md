# Tracking hops and a drifting DCO

## What failed

`tests/rtl/tb_track.sv` (ramps at twice the specified rate), in turn:

1. With the integrator held through a hop, every refined step came out about
   1 MHz small, and the phase walked 0.3 to 0.6 codes a cycle by the end of a
   hop.
2. With the filter running on the last code before the hop, one refined step
   came out 0.59 MHz off, and a hop started as the drift turned lost lock.
3. The same freeze in STEP_CAL left two learned steps 0.64 MHz off.
4. A first running mean of the code, with 3 fractional bits, stayed at -3.9
   codes while the loop sat at -3.3.

## Cause

1. In a ramp the loop lags by 1.5 to 3 codes, and the proportional term of
   that lag is part of the word. A held integrator drops it, and the word
   then stays put for a hop of 50 to 100 cycles while the drift goes on.
2. A single code of a loop that sits between two codes can be one off their
   mean, which sets the word Kp off and its slope Ki a cycle off. The runaway
   was a drift at twice the specified rate reversing at the start of a hop,
   so the frozen word ran the wrong way for the whole hop.
3. STEP_CAL runs at the acquisition gear, where one code is 2 Kp of word.
4. An arithmetic shift by 3 truncates, so the mean did not move for any
   difference under 8/8 of a code.

## Fix

Tracking freezes the filter on a running mean of the code over about 8
codes, with 6 fractional bits, so the proportional term and the integrator's
slope stay where the loop had them. STEP_CAL, which has no drift, holds the
integrator as before. A hop whose phase is still more than two codes off
after a return moves the band on the jump it has, and tracking's last pulse
is 8 cycles. The 12 moves of tb_track with a steady drift now refine within
0.26 MHz with no saturated code, and the move as the drift turns saturates
one code and keeps lock.
