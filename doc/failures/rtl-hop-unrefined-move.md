# Tracking hop: moving the band on a jump read only on short pulses

## What failed

`tests/rtl/tb_track.sv`, with the tracking hop above and the old rule that a
hop whose phase stays off after its returns moves the band on the jump it
has: the move as a drift at twice the specified rate turns saturated 4 codes
and lost lock, and the first move down on ff's bent bank, with the stored
step 12 MHz off, saturated 3 and lost lock. `tb_hop_lol` lost lock in a
drift after a relock. Two fixes in turn then failed all of tb_track: a hop
started only with the code within +-2, and a hop given up whenever the code
was 4 or more off during a return's recovery.

## Cause

With whole pulses started only at code 0, the rule moved the band after the
short pulse or the burst, whose jump can still be 5 MHz off. A frozen word
that no longer follows the drift (the drift turned, or the loop was still
slewing after a relock) keeps the phase off, and the band then moved on that
jump. A loop lags a drift at twice the specified rate by 1.5 to 3 codes, so
the first change started no hop at all and the word ran out of range. The
second caught the slip of the pulse just read, which the return had not yet
taken back.

## Fix

A tracking hop that finds the phase 4 codes or more off, or saturated, at
the start of a stage, or that cannot bring it within a code, gives up with
the band kept before a pulse of the last length has been read. The loop
tracks live for the 100 cycles of the settling gear and starts a new hop.
Only a hop that has read its longest pulses may move on its jump as it
stands. tb_track and tb_hop_lol then passed in full.
